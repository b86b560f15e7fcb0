"""Hand values of the resistor, MiM and PNP cells."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

BOLTZMANN_PER_CHARGE = 8.617333262e-5    # V/K
ZERO_CELSIUS = 273.15                    # K

# res_xhigh_po corner parameters of the combined library, by res corner
SHEET_OHM = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}    # sw_sky130_fd_pr__res_xhigh_po_rs
HEAD_FACTOR = {"typ": 1.0, "high": 1.125, "low": 0.875}         # sw_poly_head_res
# sw_polycd by process. The model adds it, in metres, to a width in um, so it moves nothing.
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}

# res_xhigh_po body and heads, as the combined library models them
LENGTH_CUT = 0.0592       # um, leff = l - 0.0592
WIDTH_CUT = 0.056         # um, weff = w - 0.056 + 2 sw_polycd
CROWDING = 0.0672         # crowding term 0.0672 * max(0.69 - w, 0)
CROWDING_BELOW = 0.69     # um
HEAD_OHM_UM = 188.2       # rhead0 = 188.2 / (weff + 1.41), for each of the two heads
HEAD_WIDTH = 1.41         # um
BODY_TC1 = -1.47e-3       # 1/K, less 5e-7 per ohm/sq of sheet resistance
BODY_TC1_PER_SHEET = -5e-7
BODY_TC2 = 2.7e-6         # 1/K^2
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
RES_TNOM = 25.0           # C

# res_xhigh_po base model of the kit's reference models: rsheet and rcon(w)
BASE_SHEET = 2000.0


def base_head(w: float) -> float:
    """Return rcon of the base model, ohm."""
    return -46.62 / (w * w) + 331.73 / w + 20.576


# cap_mim_m3_1 of the kit's reference models, by cap corner (res corner too for tol_m3)
CAMIMC = {"typ": 2.0, "high": 2.231, "low": 1.778}     # fF/um^2
CPMIMC = {"typ": 0.19, "high": 0.35, "low": 0.03}      # fF/um
TOL_M3 = {("typ", "typ"): 0.0, ("high", "high"): -0.0455, ("low", "low"): 0.0455,
          ("high", "low"): -0.065, ("low", "high"): 0.065}  # um
M3_DW = -0.025                                          # um

# cap_mim_m3_1 as the combined library models it: area term only
MIM_CA = {"typ": 2.0, "high": 2.23, "low": 1.78}        # sw_cap_mim_ca, fF/um^2
MIM_DW = {"typ": 0.15, "high": 0.245, "low": 0.055}     # sw_cap_mim_dw, um

# pnp_05v5_W3p40L3p40 of the combined library
PNP_IS = 7.119e-18 * 1.0046     # A, IS times dkispp5x, at sw_rdp 197 ohm/sq
PNP_BF = 16.603 * 1.1288        # BF times dkbfpp5x, at sw_nw_rs_mult 1
PNP_NF = 1.0009                 # dknfpp5x
PNP_VAR = 4.3                   # V, reverse Early voltage
PNP_EG = 1.125                  # eV
PNP_XTI = 5.0
PNP_XTB = 1.692
PNP_TNF1 = 5.972e-6
PNP_TNF2 = -3.0e-8
PNP_TREF = 30.0                 # C
DRAIN_OHM = {"typ": 197.0, "high": 228.0, "low": 166.0}          # sw_rdp, by res corner
NWELL_FACTOR = {"tt": 1.0, "ss": 1.3, "ff": 0.8, "sf": 0.42, "fs": 1.9}  # sw_nw_rs_mult, by process

# Cells: w, l in um and units in series (resistors) or parallel (MiM), by side of a pair
RESISTORS = {
    "res_w035_l10": {"": (0.35, 10.0, 1)},
    "res_w141_l20_s4": {"": (1.41, 5.0, 4)},
    "rpair_w141_r4": {"a": (1.41, 5.0, 1), "b": (1.41, 5.0, 4)},
    "rpair_w069_r2": {"a": (0.69, 10.0, 1), "b": (0.69, 10.0, 2)},
}
CAPACITORS = {
    "mim_w5": {"": (5.0, 5.0, 1)},
    "mim_w20_l10": {"": (20.0, 10.0, 1)},
    "cpair_w5_r1": {"a": (5.0, 5.0, 2), "b": (5.0, 5.0, 2)},
    "cpair_w4_r2": {"a": (4.0, 4.0, 2), "b": (4.0, 4.0, 4)},
}
PNP_RATIO = 8
PNP_CURRENT = 2e-6      # A into each emitter
PNP_EMITTER_AREA = 11.56    # um^2 a unit, 3.4 x 3.4

BENCHES = ("res", "mim", "pnp")


class DeviceError(Exception):
    """A figure that cannot be worked out."""


@dataclass(frozen=True)
class Corner:
    process: str
    res: str
    cap: str
    temp: float     # C

    def __post_init__(self):
        if self.process not in NWELL_FACTOR:
            raise DeviceError(f"process {self.process!r} is none of {', '.join(NWELL_FACTOR)}")
        if (self.res, self.cap) not in TOL_M3:
            raise DeviceError(f"res {self.res!r} and cap {self.cap!r} are no passive corner of the kit")
        if not (math.isfinite(self.temp) and -60 <= self.temp <= 200):
            raise DeviceError(f"temperature {self.temp!r} C is outside -60 to 200 C")


def corner_from(environment: dict) -> Corner:
    """Return the corner that signoff describes in SIGNOFF_PROCESS, _RES, _CAP and _TEMP."""
    missing = [name for name in ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise DeviceError(f"{', '.join(missing)} not set")
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise DeviceError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']!r}") from None
    return Corner(environment["SIGNOFF_PROCESS"], environment["SIGNOFF_RES"], environment["SIGNOFF_CAP"], temp)


# Resistors

def resistor_hand(w: float, l: float, units: int, corner: Corner, body_tc: bool = True) -> float:
    """Return the resistance of units in series, ohm, by the combined library's equations.

    l is the model's l: Magic gives the length of the body between the heads plus 0.16 um.
    ngspice leaves out the body's tc1 and tc2 (the body's voltage-dependent value makes it a
    behavioural resistor), and body_tc=False works the value out the same way.
    """
    sheet = SHEET_OHM[corner.res]
    width = w - WIDTH_CUT + 2 * POLY_CD[corner.process] - CROWDING * max(CROWDING_BELOW - w, 0.0)
    body = sheet * (l - LENGTH_CUT) / width
    head = HEAD_OHM_UM / (width + HEAD_WIDTH) * HEAD_FACTOR[corner.res]
    rise = corner.temp - RES_TNOM
    if body_tc:
        body *= 1 + (BODY_TC1 + BODY_TC1_PER_SHEET * sheet) * rise + BODY_TC2 * rise ** 2
    head *= 1 + HEAD_TC1 * rise + HEAD_TC2 * rise ** 2
    return units * (body + 2 * head)


def resistor_base_hand(w: float, l: float, units: int) -> float:
    """Return units * (rsheet * l / w + 2 * rcon(w)), ohm, from the base model at its nominal values."""
    return units * (BASE_SHEET * l / w + 2 * base_head(w))


# MiM capacitors

def mim_hand(w: float, l: float, units: int, corner: Corner) -> float:
    """Return the capacitance of units in parallel, fF, from camimc, cpmimc and the met3 edge terms."""
    edge = M3_DW + TOL_M3[(corner.res, corner.cap)]
    width, length = w + edge, l + edge
    return units * (CAMIMC[corner.cap] * width * length + CPMIMC[corner.cap] * 2 * (width + length))


def mim_model_hand(w: float, l: float, units: int, corner: Corner) -> float:
    """Return the capacitance, fF, as the combined library models it."""
    grow = MIM_DW[corner.cap]
    return units * MIM_CA[corner.cap] * (w + grow) * (l + grow)


# PNP

def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_PER_CHARGE * (temp + ZERO_CELSIUS)


def vbe_hand(corner: Corner, current: float = PNP_CURRENT, units: int = 1) -> float:
    """Return VBE, V, of units in parallel at an emitter current, with VBC = 0.

    IS and BF follow the temperature as in SPICE (EG, XTI, XTB from TREF), and the reverse
    Early voltage of 4.3 V is kept because it lifts VBE by about 4 mV. ISE is left out.
    """
    kelvin, reference = corner.temp + ZERO_CELSIUS, PNP_TREF + ZERO_CELSIUS
    vt = thermal_voltage(corner.temp)
    rise = corner.temp - PNP_TREF
    saturation = units * PNP_IS * DRAIN_OHM["typ"] / DRAIN_OHM[corner.res]
    saturation *= math.exp((kelvin / reference - 1) * PNP_EG / vt + PNP_XTI * math.log(kelvin / reference))
    beta = PNP_BF * NWELL_FACTOR[corner.process] ** 0.95 * (kelvin / reference) ** PNP_XTB
    slope = PNP_NF * (1 + PNP_TNF1 * rise + PNP_TNF2 * rise ** 2) * vt

    # Solve IE = IS exp(VBE / NF Vt) (1 / qb + 1 / BF), qb = 1 / (1 - VBE / VAR)
    vbe = 0.0
    for _ in range(50):
        vbe = slope * math.log(current / (saturation * (1 - vbe / PNP_VAR + 1 / beta)))
    return vbe


def dvbe_hand(temp: float, ratio: int = PNP_RATIO) -> float:
    """Return kT/q ln(ratio), V."""
    return thermal_voltage(temp) * math.log(ratio)


def unit_density(measured: dict[str, float]) -> tuple[float, str]:
    """Return the least emitter current density of a unit, uA/um^2, and where it is, from the currents read.

    E8's units are taken to share its current equally, since the bench reads their sum.
    """
    units = {"ie_pnp_ua": ("the pnp cell", 1), "ie_e1_ua": ("E1", 1), "ie_e8_ua": ("an E8 unit", PNP_RATIO)}
    densities = {place: measured[name] / count / PNP_EMITTER_AREA for name, (place, count) in units.items()}
    least = min(densities, key=densities.get)
    return densities[least], least


# Figures

def error_pct(value: float, hand: float) -> float:
    """Return the absolute deviation of value from hand, %."""
    if not (math.isfinite(value) and math.isfinite(hand) and hand > 0):
        raise DeviceError(f"no error from {value!r} against {hand!r}")
    return abs(value / hand - 1) * 100


def read_figures(text: str, names: list[str]) -> dict[str, float]:
    """Return the last value printed as "name = number" for each name; a missing or garbled one raises."""
    found = {}
    for name in names:
        printed = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
        if not printed:
            raise DeviceError(f"the run printed no {name}")
        try:
            value = float(printed[-1])
        except ValueError:
            raise DeviceError(f"the run printed {name} = {printed[-1]!r}, not a number") from None
        if not math.isfinite(value):
            raise DeviceError(f"the run printed {name} = {printed[-1]}")
        found[name] = value
    return found


def measured_names(bench: str) -> list[str]:
    """Return the figures that a bench's deck prints."""
    if bench == "res":
        return [f"r_{cell}{'_' + side if side else ''}_ohm" for cell, sides in RESISTORS.items() for side in sides]
    if bench == "mim":
        return [f"c_{cell}{'_' + side if side else ''}_ff" for cell, sides in CAPACITORS.items() for side in sides]
    if bench == "pnp":
        return ["vbe_pnp_mv", "dvbe_mv", "ie_pnp_ua", "ie_e1_ua", "ie_e8_ua"]
    raise DeviceError(f"no bench {bench!r}; the benches are {', '.join(BENCHES)}")


def _values(bench, cells, measured, corner, unit, hand, other):
    """Figures and notes of the resistor or capacitor cells."""
    figures, notes, seconds = [], [], []
    quantity = {"ohm": "r", "ff": "c"}[unit]
    for cell, sides in cells.items():
        errors, others, values = [], [], {}
        for side, (w, l, units) in sides.items():
            name = f"{cell}{'_' + side if side else ''}"
            value, expected = measured[f"{quantity}_{name}_{unit}"], hand(w, l, units, corner)
            errors.append(error_pct(value, expected))
            figures += [(f"hand_{name}_{unit}", expected), (f"err_{name}_pct", errors[-1])]
            label, second = other(w, l, units, corner)
            others.append(error_pct(value, second))
            if bench == "mim":
                seconds += [(f"hand_model_{name}_ff", second), (f"err_model_{name}_pct", others[-1])]
            notes.append(f"{bench}: {name} {value:.6g} against {expected:.6g} by hand, {second:.6g} {label}")
            values[side] = value
        if len(sides) > 1:
            figures.append((f"err_{cell}_pct", max(errors)))
            drawn = sides["b"][2] / sides["a"][2]
            ratio = values["b"] / values["a"]
            figures += [(f"ratio_{cell}", ratio), (f"ratio_err_{cell}_pct", error_pct(ratio, drawn))]
        if bench == "res":
            figures.append((f"err_ngspice_{cell}_pct", max(others)))
        elif len(sides) > 1:
            seconds.append((f"err_model_{cell}_pct", max(others)))

    # The MiM's figures against the area-only card that ngspice runs follow all the others
    return figures + seconds, notes


def figures(bench: str, text: str, corner: Corner) -> tuple[list[tuple[str, float]], list[str]]:
    """Return the figures (name, value) that the post step prints after a run, and notes on them."""
    measured = read_figures(text, measured_names(bench))
    if bench == "res":
        def other(w, l, units, at):
            return "without the body's temperature coefficients (as ngspice runs it)", resistor_hand(w, l, units, at, body_tc=False)
        found, notes = _values(bench, RESISTORS, measured, corner, "ohm", resistor_hand, other)
        for cell, sides in RESISTORS.items():
            for side, (w, l, units) in sides.items():
                name = f"{cell}{'_' + side if side else ''}"
                base = resistor_base_hand(w, l, units)
                notes.append(f"res: {name} by the base model's rsheet * l / w + 2 * rcon: {base:.6g} ohm, "
                             f"{error_pct(measured[f'r_{name}_ohm'], base):.3g}% from the run")
        return found, notes
    if bench == "mim":
        def other(w, l, units, at):
            return "as the combined library models it", mim_model_hand(w, l, units, at)
        return _values(bench, CAPACITORS, measured, corner, "ff", mim_hand, other)
    vbe, dvbe = vbe_hand(corner) * 1e3, dvbe_hand(corner.temp) * 1e3
    density, least = unit_density(measured)
    found = [("hand_vbe_pnp_mv", vbe), ("vbe_err_pct", error_pct(measured["vbe_pnp_mv"], vbe)),
             ("hand_dvbe_mv", dvbe), ("dvbe_err_pct", error_pct(measured["dvbe_mv"], dvbe)),
             ("density_min_ua_um2", density)]
    notes = [f"pnp: at {corner.temp:g} C, IS {PNP_IS * DRAIN_OHM['typ'] / DRAIN_OHM[corner.res]:.4g} A at "
             f"{PNP_TREF:g} C and BF {PNP_BF * NWELL_FACTOR[corner.process] ** 0.95:.4g}",
             f"pnp: least unit density {density:.5g} uA/um2, in {least}"]
    return found, notes
