"""Resistor, MiM and PNP bench tests."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import bench_figures, kit_combined, kit_files, no_figure, printed
from natep.measure import devices
from natep.sim.deck import read_bench

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "prims"
POST = BENCHES / "devices_post.py"
DECKS = {name: BENCHES / f"{name}.sp" for name in devices.BENCHES}
COMBINED = kit_combined()

# Bounds of these benches' rows in signoff/prims.toml, %
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())["spec"]}
VALUE_ROWS = [name for name in ROWS if name.endswith(("_value", "_value_ngspice")) or name == "pnp_r8_dvbe"]
ROW_MAX = ROWS["res_w035_l10_value"]["max"]
VBE_MAX = ROWS["pnp_vbe_hand"]["max"]
DENSITY_MIN = ROWS["pnp_density"]["min"]
RES_RATIO_MAX = ROWS["rpair_w141_r4_ratio"]["max"]
MIM_RATIO_MAX = ROWS["cpair_w5_r1_ratio"]["max"]


def test_rows_share_their_bounds():
    print(f"{len(VALUE_ROWS)} value rows at most {ROW_MAX} %")
    assert len(VALUE_ROWS) == 13
    assert {ROWS[name]["max"] for name in VALUE_ROWS} == {ROW_MAX}
    assert ROWS["rpair_w069_r2_ratio"]["max"] == RES_RATIO_MAX
    assert ROWS["cpair_w4_r2_ratio"]["max"] == MIM_RATIO_MAX

TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_TEMP": "27"}
SS = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high", "SIGNOFF_TEMP": "125"}
FF = {"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_CAP": "low", "SIGNOFF_TEMP": "-40"}
PARTS = {"typ": "nom", "high": "high", "low": "low"}


def _header(corner: dict) -> str:
    """Load the kit's passive and bipolar models at a corner, as the library's section and signoff's swap would."""
    process, res, cap = corner["SIGNOFF_PROCESS"], corner["SIGNOFF_RES"], corner["SIGNOFF_CAP"]
    # Read only these files, because the whole library takes seconds to load
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{PARTS[res]}.spice",
             f"continuous/parameters_cap_{PARTS[cap]}.spice", "continuous/models_global.spice",
             "continuous/models_bjt.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "rescap/sky130_fd_pr__model__res.model.spice"]
    return kit_files(files) + f".temp {corner['SIGNOFF_TEMP']}\n"


def _xhigh(w, l, units, first, last, prefix="R"):
    model = f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")
    # Name the inner nets apart from the ports, since SPICE ignores case
    nets = [first] + [f"{prefix.lower()}_mid{n}" for n in range(1, units)] + [last]
    return "".join(f"X{prefix}{n} {nets[n]} {nets[n + 1]} B {model} l={l:g} m=1 mult=1\n" for n in range(units))


def _mims(w, l, units, top, prefix):
    return "".join(f"X{prefix}{n} {top} BOT sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}\n" for n in range(units))


def res_cells(open_b=False):
    """Stand-ins of the four resistor cells; open_b leaves rpair_w141_r4's B side open."""
    return (f".subckt res_w035_l10 R0 R1 B\n{_xhigh(0.35, 10, 1, 'R0', 'R1')}.ends res_w035_l10\n"
            f".subckt res_w141_l20_s4 R0 R1 B\n{_xhigh(1.41, 5, 4, 'R0', 'R1')}.ends res_w141_l20_s4\n"
            ".subckt rpair_w141_r4 RA0 RA1 RB0 RB1 B\n"
            f"{_xhigh(1.41, 5, 1, 'RA0', 'RA1', 'RA')}{_xhigh(1.41, 5, 4, 'RB0', 'open' if open_b else 'RB1', 'RB')}"
            ".ends rpair_w141_r4\n"
            ".subckt rpair_w069_r2 RA0 RA1 RB0 RB1 B\n"
            f"{_xhigh(0.69, 10, 1, 'RA0', 'RA1', 'RA')}{_xhigh(0.69, 10, 2, 'RB0', 'RB1', 'RB')}.ends rpair_w069_r2\n")


def mim_cells(b_units=4):
    """Stand-ins of the four MiM cells, with b_units units on cpair_w4_r2's B side."""
    return (f".subckt mim_w5 TOP BOT\n{_mims(5, 5, 1, 'TOP', 'C')}.ends mim_w5\n"
            f".subckt mim_w20_l10 TOP BOT\n{_mims(20, 10, 1, 'TOP', 'C')}.ends mim_w20_l10\n"
            f".subckt cpair_w5_r1 TA TB BOT\n{_mims(5, 5, 2, 'TA', 'CA')}{_mims(5, 5, 2, 'TB', 'CB')}.ends cpair_w5_r1\n"
            f".subckt cpair_w4_r2 TA TB BOT\n{_mims(4, 4, 2, 'TA', 'CA')}{_mims(4, 4, b_units, 'TB', 'CB')}"
            ".ends cpair_w4_r2\n")


def pnp_cells(emitter="E", m8=8):
    """Stand-ins of pnp and pnp_r8, with m8 units on E8."""
    model = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    return (f".subckt pnp C B E\nXQ1 C B {emitter} {model} m=1\n.ends pnp\n"
            f".subckt pnp_r8 E1 E8 B C\nXQ1 C B E1 {model} m=1\nXQ8 C B E8 {model} m={m8}\n.ends pnp_r8\n")


CELLS = {"res": res_cells, "mim": mim_cells, "pnp": pnp_cells}


def run_post(bench: str, folder: Path | None, corner: dict | None = TT) -> subprocess.CompletedProcess:
    """Run the post step from the project's root on a run folder, as signoff does."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(corner or {})
    print(f"running devices_post.py {bench} on {folder} at {corner}")
    done = subprocess.run([sys.executable, str(POST), bench], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    return done


def post_on(tmp_path: Path, bench: str, figures: dict, corner: dict = TT):
    """Write a run.log that prints figures, and run the post step on it."""
    text = "".join(f"{name} = {value!r}\n" for name, value in figures.items())
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + text)
    done = run_post(bench, tmp_path, corner)
    return done, printed(done)


def deck_and_post(tmp_path: Path, bench: str, corner: dict = TT, cells: str | None = None):
    """Run a deck on stand-ins at a corner, then its post step on the output."""
    out, values = bench_figures(tmp_path, DECKS[bench], _header(corner) + (cells or CELLS[bench]()))
    (tmp_path / "run.log").write_text(out.stdout)
    return out, values


def _hand_figures(bench, scale=1.0, corner=devices.Corner("tt", "typ", "typ", 27.0)):
    """Figures that a run would print if every value were its hand value times scale."""
    if bench == "res":
        return {f"r_{cell}{'_' + side if side else ''}_ohm": scale * devices.resistor_hand(w, l, units, corner)
                for cell, sides in devices.RESISTORS.items() for side, (w, l, units) in sides.items()}
    if bench == "mim":
        return {f"c_{cell}{'_' + side if side else ''}_ff": scale * devices.mim_hand(w, l, units, corner)
                for cell, sides in devices.CAPACITORS.items() for side, (w, l, units) in sides.items()}
    current = devices.PNP_CURRENT * 1e6
    return {"vbe_pnp_mv": scale * devices.vbe_hand(corner) * 1e3, "dvbe_mv": scale * devices.dvbe_hand(27.0) * 1e3,
            "ie_pnp_ua": current, "ie_e1_ua": current, "ie_e8_ua": current}


# Hand values against arithmetic done here

def test_resistor_hand_value_at_tt():
    corner = devices.Corner("tt", "typ", "typ", 27.0)
    # w 0.35: weff 0.35 - 0.056 less crowding 0.0672 * (0.69 - 0.35) = 0.271152 um
    body = 2000 * (10 - 0.0592) / 0.271152 * (1 - 0.00247 * 2 + 2.7e-6 * 4)
    head = 188.2 / (0.271152 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    print(f"res_w035_l10 by hand: {body + 2 * head:.2f} ohm")
    assert devices.resistor_hand(0.35, 10, 1, corner) == pytest.approx(body + 2 * head, rel=1e-9)
    assert body + 2 * head == pytest.approx(73185.0, abs=1)

    # w 1.41 needs no crowding term, and four units are four times one
    unit = 2000 * (5 - 0.0592) / 1.354 * (1 - 0.00247 * 2 + 2.7e-6 * 4) + 2 * 188.2 / 2.764 * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    assert devices.resistor_hand(1.41, 5, 4, corner) == pytest.approx(4 * unit, rel=1e-9)


def test_resistor_hand_value_at_ss_and_without_the_body_tc():
    corner = devices.Corner("ss", "high", "high", 125.0)
    # 2300 ohm/sq, body tc1 -1.47e-3 - 5e-7 * 2300, heads 12.5% up
    body = 2300 * (5 - 0.0592) / 1.354
    head = 188.2 / 2.764 * 1.125 * (1 - 4.3e-4 * 100 - 1.3e-5 * 100 ** 2)
    tc = 1 - 2.62e-3 * 100 + 2.7e-6 * 100 ** 2
    assert devices.resistor_hand(1.41, 5, 1, corner) == pytest.approx(body * tc + 2 * head, rel=1e-6)
    assert devices.resistor_hand(1.41, 5, 1, corner, body_tc=False) == pytest.approx(body + 2 * head, rel=1e-6)


def test_resistor_base_model_formula():
    rcon = -46.62 / 1.41 ** 2 + 331.73 / 1.41 + 20.576
    assert devices.resistor_base_hand(1.41, 5, 4) == pytest.approx(4 * (2000 * 5 / 1.41 + 2 * rcon))


def test_mim_hand_value_at_each_corner():
    # tt: 5 - 0.025 um a side, 2.0 fF/um^2 and 0.19 fF/um of perimeter
    tt = 2.0 * 4.975 ** 2 + 0.19 * 4 * 4.975
    assert tt == pytest.approx(53.2822, abs=1e-4)
    assert devices.mim_hand(5, 5, 1, devices.Corner("tt", "typ", "typ", 27.0)) == pytest.approx(tt)
    # ss: tol_m3 -0.0455 um, 2.231 fF/um^2, 0.35 fF/um
    ss = 2.231 * 19.9295 * 9.9295 + 0.35 * 2 * (19.9295 + 9.9295)
    assert devices.mim_hand(20, 10, 1, devices.Corner("ss", "high", "high", 125.0)) == pytest.approx(ss)
    # ff: tol_m3 +0.0455 um, 1.778 fF/um^2, 0.03 fF/um, four units
    ff = 4 * (1.778 * 4.0205 ** 2 + 0.03 * 4 * 4.0205)
    assert devices.mim_hand(4, 4, 4, devices.Corner("ff", "low", "low", -40.0)) == pytest.approx(ff)


def test_pnp_hand_values():
    # dVBE: kT/q ln 8 at 300.15 K
    assert devices.dvbe_hand(27.0) == pytest.approx(8.617333262e-5 * 300.15 * math.log(8))
    assert devices.dvbe_hand(27.0) * 1e3 == pytest.approx(53.785, abs=1e-3)

    # VBE at 27 C against TREF 30 C
    kelvin, reference = 300.15, 303.15
    vt = 8.617333262e-5 * kelvin
    saturation = 7.119e-18 * 1.0046 * math.exp((kelvin / reference - 1) * 1.125 / vt + 5 * math.log(kelvin / reference))
    beta = 16.603 * 1.1288 * (kelvin / reference) ** 1.692
    slope = 1.0009 * (1 + 5.972e-6 * -3 - 3e-8 * 9) * vt
    vbe = 0.68
    for _ in range(20):
        vbe = slope * math.log(2e-6 / (saturation * (1 - vbe / 4.3 + 1 / beta)))
    print(f"VBE by hand: {vbe * 1e3:.3f} mV")
    assert devices.vbe_hand(devices.Corner("tt", "typ", "typ", 27.0)) == pytest.approx(vbe, rel=1e-9)
    assert vbe * 1e3 == pytest.approx(697.71, abs=0.01)


def test_pnp_hand_follows_the_corner():
    # IS falls with sw_rdp 228 at res high, and BF rises with sw_nw_rs_mult 1.3 at ss: VBE goes up
    tt = devices.vbe_hand(devices.Corner("tt", "typ", "typ", 27.0))
    ss = devices.vbe_hand(devices.Corner("ss", "high", "high", 27.0))
    assert ss > tt
    assert ss - tt == pytest.approx(0.0259 * math.log(228 / 197), abs=1e-3)


# Error figures at the bound

@pytest.mark.parametrize("bench,measured,figure,bound", [
    ("res", "r_res_w035_l10_ohm", "err_res_w035_l10_pct", ROW_MAX),
    ("res", "r_rpair_w141_r4_b_ohm", "err_rpair_w141_r4_pct", ROW_MAX),
    ("mim", "c_mim_w20_l10_ff", "err_mim_w20_l10_pct", ROW_MAX),
    ("mim", "c_cpair_w4_r2_a_ff", "err_cpair_w4_r2_pct", ROW_MAX),
    ("pnp", "dvbe_mv", "dvbe_err_pct", ROW_MAX),
    ("pnp", "vbe_pnp_mv", "vbe_err_pct", VBE_MAX),
    ("res", "r_rpair_w141_r4_b_ohm", "ratio_err_rpair_w141_r4_pct", RES_RATIO_MAX),
    ("mim", "c_cpair_w5_r1_b_ff", "ratio_err_cpair_w5_r1_pct", MIM_RATIO_MAX),
])
@pytest.mark.parametrize("step,over", [(1.0001, True), (0.9999, False), (-1.0001, True), (-0.9999, False)])
def test_error_at_the_bound(tmp_path, bench, measured, figure, bound, step, over):
    figures = _hand_figures(bench)
    figures[measured] *= 1 + step * bound / 100
    done, values = post_on(tmp_path, bench, figures)
    assert done.returncode == 0, done.stderr
    print(f"{measured} moved {step * bound:+.5g}%: {figure} = {values[figure]}")
    assert values[figure] == pytest.approx(abs(step) * bound, rel=1e-3)
    assert (values[figure] > bound) == over


@pytest.mark.parametrize("bench,cell,drawn", [("res", "rpair_w141_r4", 4), ("mim", "cpair_w4_r2", 2)])
def test_pair_ratio_in_both_orders(tmp_path, bench, cell, drawn):
    quantity, unit = {"res": ("r", "ohm"), "mim": ("c", "ff")}[bench]
    figures = _hand_figures(bench)
    a, b = f"{quantity}_{cell}_a_{unit}", f"{quantity}_{cell}_b_{unit}"

    # B 0.2% over its drawn ratio, then A and B swapped
    figures[b] = figures[a] * drawn * 1.002
    done, values = post_on(tmp_path, bench, figures)
    assert done.returncode == 0, done.stderr
    assert values[f"ratio_{cell}"] == pytest.approx(drawn * 1.002, rel=1e-5)
    assert values[f"ratio_err_{cell}_pct"] == pytest.approx(0.2, rel=1e-3)

    figures[a], figures[b] = figures[b], figures[a]
    done, values = post_on(tmp_path, bench, figures)
    assert done.returncode == 0, done.stderr
    print(f"swapped: ratio {values[f'ratio_{cell}']}, error {values[f'ratio_err_{cell}_pct']}%")
    assert values[f"ratio_{cell}"] == pytest.approx(1 / (drawn * 1.002), rel=1e-5)
    assert values[f"ratio_err_{cell}_pct"] > 50


@pytest.mark.parametrize("side_a,side_b", [(1.03, 1.01), (1.01, 1.03)])
def test_pair_value_error_is_the_greater_side(tmp_path, side_a, side_b):
    figures = _hand_figures("res")
    figures["r_rpair_w069_r2_a_ohm"] *= side_a
    figures["r_rpair_w069_r2_b_ohm"] *= side_b
    done, values = post_on(tmp_path, "res", figures)
    assert done.returncode == 0, done.stderr
    assert values["err_rpair_w069_r2_a_pct"] == pytest.approx((side_a - 1) * 100, rel=1e-4)
    assert values["err_rpair_w069_r2_b_pct"] == pytest.approx((side_b - 1) * 100, rel=1e-4)
    assert values["err_rpair_w069_r2_pct"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("step,under", [(0.9999, True), (1.0001, False)])
def test_density_at_the_bound(tmp_path, step, under):
    figures = _hand_figures("pnp")
    figures["ie_e8_ua"] = DENSITY_MIN * devices.PNP_EMITTER_AREA * devices.PNP_RATIO * step
    done, values = post_on(tmp_path, "pnp", figures)
    assert done.returncode == 0, done.stderr
    print(f"E8 at {figures['ie_e8_ua']:.6g} uA: density {values['density_min_ua_um2']} uA/um2")
    assert values["density_min_ua_um2"] == pytest.approx(DENSITY_MIN * step, rel=1e-5)
    assert (values["density_min_ua_um2"] < DENSITY_MIN) == under


@pytest.mark.parametrize("least", ["ie_pnp_ua", "ie_e1_ua", "ie_e8_ua"])
def test_density_is_the_least_unit(tmp_path, least):
    # Each emitter in turn carries the least current a unit, the other two more
    units = {"ie_pnp_ua": 1, "ie_e1_ua": 1, "ie_e8_ua": devices.PNP_RATIO}
    figures = _hand_figures("pnp")
    for name, count in units.items():
        figures[name] = count * (0.3 if name == least else 0.5)
    done, values = post_on(tmp_path, "pnp", figures)
    assert done.returncode == 0, done.stderr
    print(f"{least} least: density {values['density_min_ua_um2']} uA/um2")
    assert values["density_min_ua_um2"] == pytest.approx(0.3 / devices.PNP_EMITTER_AREA, rel=1e-5)


def test_hand_current_is_the_bench_bias():
    found = re.findall(r"(?m)^\.param iemitter=(\d+)u$", DECKS["pnp"].read_text())
    print(f"pnp bench: iemitter {found} uA, hand values at {devices.PNP_CURRENT * 1e6:g} uA")
    assert found and float(found[0]) * 1e-6 == pytest.approx(devices.PNP_CURRENT)


# Inputs that must fail

def _fails(done, says):
    assert done.returncode != 0
    assert says in done.stderr, done.stderr
    assert not printed(done), done.stdout


@pytest.mark.parametrize("bench", devices.BENCHES)
def test_missing_run_output_fails(tmp_path, bench):
    _fails(run_post(bench, tmp_path), "no run output")


def test_missing_folder_variable_fails():
    _fails(run_post("res", None), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("bench", devices.BENCHES)
def test_garbled_number_fails(tmp_path, bench):
    figures = _hand_figures(bench)
    name = next(iter(figures))
    (tmp_path / "run.log").write_text("".join(f"{key} = {value!r}{'x' * (key == name)}\n"
                                              for key, value in figures.items()))
    _fails(run_post(bench, tmp_path), "not a number")


@pytest.mark.parametrize("bench", devices.BENCHES)
def test_missing_figure_fails(tmp_path, bench):
    figures = _hand_figures(bench)
    figures.pop(list(figures)[-1])
    done, _ = post_on(tmp_path, bench, figures)
    _fails(done, "printed no")


@pytest.mark.parametrize("name", ["ie_pnp_ua", "ie_e1_ua", "ie_e8_ua"])
def test_garbled_or_missing_current_fails(tmp_path, name):
    figures = _hand_figures("pnp")
    (tmp_path / "run.log").write_text("".join(f"{key} = {value!r}{'x' * (key == name)}\n"
                                              for key, value in figures.items()))
    _fails(run_post("pnp", tmp_path), f"{name} = '{figures[name]!r}x', not a number")
    figures.pop(name)
    done, _ = post_on(tmp_path, "pnp", figures)
    _fails(done, f"the run printed no {name}")


def test_nan_figure_fails(tmp_path):
    figures = _hand_figures("pnp")
    figures["dvbe_mv"] = float("nan")
    done, _ = post_on(tmp_path, "pnp", figures)
    _fails(done, "dvbe_mv = nan")


@pytest.mark.parametrize("corner,says", [({**TT, "SIGNOFF_RES": "nokit"}, "no passive corner"),
                                         ({**TT, "SIGNOFF_PROCESS": "nokit"}, "process 'nokit'"),
                                         ({**TT, "SIGNOFF_TEMP": "hot"}, "not a number"),
                                         ({key: TT[key] for key in TT if key != "SIGNOFF_TEMP"}, "SIGNOFF_TEMP not set")])
def test_unknown_corner_fails(tmp_path, corner, says):
    done, _ = post_on(tmp_path, "pnp", _hand_figures("pnp"), corner)
    _fails(done, says)


def test_unknown_bench_fails(tmp_path):
    done = run_post("nokit", tmp_path)
    assert done.returncode != 0 and "usage" in done.stderr


# Decks on stand-ins

def test_decks_print_exactly_the_measured_figures():
    for bench, deck in DECKS.items():
        figures = read_bench(bench, deck).figures
        print(f"{bench}: {figures}")
        assert list(figures) == devices.measured_names(bench)


@pytest.mark.parametrize("corner", [TT, SS, FF], ids=["tt", "ss", "ff"])
def test_resistor_deck_near_its_hand_values(tmp_path, corner):
    out, values = deck_and_post(tmp_path, "res", corner)
    assert out.returncode == 0, out.stdout[-2000:]
    done = run_post("res", tmp_path, corner)
    assert done.returncode == 0, done.stderr
    found = printed(done)
    for cell in devices.RESISTORS:
        # ngspice drops the body's tc, so the stand-ins meet the tc-free hand value alone
        assert found[f"err_ngspice_{cell}_pct"] < 0.01, cell
        if corner is TT:
            assert found[f"err_{cell}_pct"] < 1, cell
    assert found["ratio_err_rpair_w141_r4_pct"] < 0.01
    assert found["ratio_err_rpair_w069_r2_pct"] < 0.01


@pytest.mark.parametrize("corner", [TT, SS, FF], ids=["tt", "ss", "ff"])
def test_mim_deck_near_its_hand_values(tmp_path, corner):
    out, values = deck_and_post(tmp_path, "mim", corner)
    assert out.returncode == 0, out.stdout[-2000:]
    done = run_post("mim", tmp_path, corner)
    assert done.returncode == 0, done.stderr
    found = printed(done)
    for cell in devices.CAPACITORS:
        assert found[f"err_{cell}_pct"] < 1, cell
    assert found["ratio_err_cpair_w5_r1_pct"] < 0.01
    assert found["ratio_err_cpair_w4_r2_pct"] < 0.01


@pytest.mark.parametrize("corner", [TT, {**SS, "SIGNOFF_TEMP": "-40"}, {**FF, "SIGNOFF_TEMP": "125"}],
                         ids=["tt", "ss-40", "ff125"])
def test_pnp_deck_near_its_hand_values(tmp_path, corner):
    out, values = deck_and_post(tmp_path, "pnp", corner)
    assert out.returncode == 0, out.stdout[-2000:]
    done = run_post("pnp", tmp_path, corner)
    assert done.returncode == 0, done.stderr
    found = printed(done)
    assert found["vbe_err_pct"] < 0.1
    assert found["dvbe_err_pct"] < 2
    for name in ("ie_pnp_ua", "ie_e1_ua", "ie_e8_ua"):
        assert values[name] == pytest.approx(devices.PNP_CURRENT * 1e6, rel=1e-6)
    assert found["density_min_ua_um2"] == pytest.approx(0.25 / 11.56, rel=1e-4)
    assert found["density_min_ua_um2"] >= DENSITY_MIN


def test_old_bias_fails_the_density_row(tmp_path):
    # The bench at its former 1 uA runs E8's units at 0.0108 uA/um2
    deck = tmp_path / "pnp_1u.sp"
    deck.write_text(DECKS["pnp"].read_text().replace(".param iemitter=2u", ".param iemitter=1u"))
    out, values = bench_figures(tmp_path, deck, _header(TT) + pnp_cells())
    assert out.returncode == 0, out.stdout[-2000:]
    (tmp_path / "run.log").write_text(out.stdout)
    found = printed(run_post("pnp", tmp_path))
    print(f"at 1 uA: density {found['density_min_ua_um2']} uA/um2")
    assert found["density_min_ua_um2"] == pytest.approx(0.125 / 11.56, rel=1e-4)
    assert found["density_min_ua_um2"] < DENSITY_MIN


def test_open_resistor_gives_no_figure(tmp_path):
    out, values = deck_and_post(tmp_path, "res", cells=res_cells(open_b=True))
    no_figure(out, values, tuple(devices.measured_names("res")), "no resistance: w141_b sees")


def test_missing_capacitor_units_read_as_a_wrong_ratio(tmp_path):
    out, values = deck_and_post(tmp_path, "mim", cells=mim_cells(b_units=3))
    assert out.returncode == 0, out.stdout[-2000:]
    found = printed(run_post("mim", tmp_path))
    assert found["ratio_err_cpair_w4_r2_pct"] == pytest.approx(25, rel=1e-3)


def test_shorted_top_plate_gives_no_figure(tmp_path):
    cells = mim_cells().replace("XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n",
                                "XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5\nRshort TOP BOT 1k\n", 1)
    out, values = deck_and_post(tmp_path, "mim", cells=cells)
    no_figure(out, values, tuple(devices.measured_names("mim")), "no capacitance: vw5_bot shows a loss")


def test_open_emitter_gives_no_figure(tmp_path):
    out, values = deck_and_post(tmp_path, "pnp", cells=pnp_cells(emitter="open"))
    # The sense source in series leaves an open emitter with no DC solution at all
    no_figure(out, values, tuple(devices.measured_names("pnp")), "no vbe: no operating point")


def test_shorted_emitter_gives_no_figure(tmp_path):
    cells = pnp_cells().replace(".ends pnp_r8", "Rshort E8 B 1\n.ends pnp_r8")
    out, values = deck_and_post(tmp_path, "pnp", cells=cells)
    no_figure(out, values, tuple(devices.measured_names("pnp")), "no vbe: r8_e8 is under 0.3 V")


def test_wrong_unit_count_reads_a_wrong_dvbe(tmp_path):
    out, values = deck_and_post(tmp_path, "pnp", cells=pnp_cells(m8=4))
    assert out.returncode == 0, out.stdout[-2000:]
    found = printed(run_post("pnp", tmp_path))
    print(f"E8 of 4 units: dvbe error {found['dvbe_err_pct']}%")
    assert found["dvbe_err_pct"] > ROW_MAX


def test_light_header_reads_as_the_whole_library(tmp_path):
    # The whole library at tt, as signoff loads it, must give the same figures as the files read alone
    whole = f".lib \"{COMBINED / 'sky130.lib.spice'}\" tt\n"
    for bench in devices.BENCHES:
        folder = tmp_path / bench
        folder.mkdir()
        _, light = bench_figures(folder, DECKS[bench], _header(TT) + CELLS[bench]())
        _, full = bench_figures(folder, DECKS[bench], whole + CELLS[bench]())
        assert light and light.keys() == full.keys()
        for name in light:
            assert light[name] == pytest.approx(full[name], rel=1e-6), name
