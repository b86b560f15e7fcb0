"""Non-overlapping clock generator."""

from __future__ import annotations

import math

from natep.circuit import Instance, Subckt
from natep.prim.cell import Cell, ParamError, check_count, check_length
from natep.prim.flop import Sync2
from natep.prim.inverter import Inverter
from natep.prim.nand import Nand

# Driver: three inverters tapered by four, every finger of the last two 2 um NMOS
# and 5 um PMOS, so the PMOS pulls up about as hard as the NMOS pulls down.
DRIVER_WN = 2.0
DRIVER_WP = 5.0
FIRST_WN = 1.0
FIRST_WP = 2.5
TAPER = 4
MAX_DRIVE = 32

# Input inverter: CLKINB's delay behind CLKIN takes twice its value from CLK's duty and gives
# it to CLKB's, and CLKINB also clocks the synchroniser across the block, so it is four
# times the unit inverter.
INPUT_WN = 0.84
INPUT_WP = 1.68
INPUT_FINGERS = 2

# One output finger per 125 fF of load gives 10-90% edges near 0.5 ns at ss 125 C.
FINGERS_PER_PF = 8

# Above this clock the default size's least gap and edges leave no 40% duty.
FCLK_MAX = 25e6


def drive_for(cload_f: float) -> int:
    """Return the driver's output fingers for a load in farads."""
    if not cload_f > 0:
        raise ParamError(f"cload must be a positive capacitance, not {cload_f!r}")
    drive = max(1, math.ceil(round(cload_f * 1e12 * FINGERS_PER_PF, 6)))
    if drive > MAX_DRIVE:
        raise ParamError(f"cload {cload_f:g} F needs {drive} driver fingers, more than {MAX_DRIVE}")
    return drive


class Noc(Cell):
    """Cross-coupled NAND3 clock generator with a delay chain in each feedback path."""

    kind = "noc"
    ports = ["CLKIN", "EN", "CLK", "CLKB", "VDD", "VSS"]

    def __init__(self, delay_stages=4, drive=8, delay_wn=0.84, delay_wp=1.68, delay_l=1.05,
                 fclk=20e6, name=None, tech="sky130"):
        super().__init__(name, tech)
        t = self.tech
        self.delay_stages = check_count("delay_stages", delay_stages, 2, 16)
        if self.delay_stages % 2:
            raise ParamError(f"delay_stages = {self.delay_stages} must be even, so the chain keeps the NAND's sense")
        self.drive = check_count("drive", drive, 1, MAX_DRIVE)
        self.delay_wn = check_length("delay_wn", delay_wn, t.MOS_W_MIN, t.MOS_W_MAX)
        self.delay_wp = check_length("delay_wp", delay_wp, t.MOS_W_MIN, t.MOS_W_MAX)
        self.delay_l = check_length("delay_l", delay_l, t.MOS_L_MIN, t.MOS_L_MAX, step_nm=10)
        try:
            self.fclk = float(fclk)
        except (TypeError, ValueError):
            raise ParamError(f"fclk must be a frequency in Hz, not {fclk!r}") from None
        if not 0 < self.fclk <= FCLK_MAX:
            raise ParamError(f"fclk = {self.fclk:g} Hz is outside 0 .. {FCLK_MAX:g} Hz")

    def params(self) -> dict:
        return {
            "delay_stages": self.delay_stages, "drive": self.drive, "fclk": self.fclk,
            "delay_wn": self.delay_wn / 1000, "delay_wp": self.delay_wp / 1000, "delay_l": self.delay_l / 1000,
        }

    def parts(self) -> dict[str, Cell]:
        """Return the cells the block is made of, by role."""
        n, k = self.name, self.tech.NAME
        mid = max(1, round(self.drive / TAPER))
        return {
            "inv_in": Inverter(wn=INPUT_WN, wp=INPUT_WP, fingers=INPUT_FINGERS, name=f"{n}_inv_in", tech=k),
            "nand": Nand(inputs=3, name=f"{n}_nand3", tech=k),
            "delay": Inverter(wn=self.delay_wn / 1000, wp=self.delay_wp / 1000, l=self.delay_l / 1000,
                              name=f"{n}_delay", tech=k),
            "drv1": Inverter(wn=FIRST_WN, wp=FIRST_WP, name=f"{n}_drv1", tech=k),
            "drv2": Inverter(wn=DRIVER_WN, wp=DRIVER_WP, fingers=mid, name=f"{n}_drv2", tech=k),
            "drv3": Inverter(wn=DRIVER_WN, wp=DRIVER_WP, fingers=self.drive, name=f"{n}_drv3", tech=k),
            "sync": Sync2(name=f"{n}_sync2", tech=k),
        }

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        sub = {role: c.circuit() for role, c in self.parts().items()}
        rails = {"VDD": "VDD", "VSS": "VSS"}

        def inv(name, a, y, role):
            s.add(Instance(name, sub[role], {"A": a, "Y": y, **rails}))

        # Input inverter and EN synchroniser, both flops clocked by CLKINB rising
        inv("IN", "CLKIN", "CLKINB", "inv_in")
        s.add(Instance("SYNC", sub["sync"], {"EN": "EN", "CLK": "CLKINB", "ENS": "ENS", **rails}))

        # One side per phase: NAND3, delay chain, tapered driver. The other side's
        # chain output comes in on C, next to Y, because it arrives last.
        for side, clk_in, fb_in, out in (("A", "CLKIN", "FB_B", "CLK"), ("B", "CLKINB", "FB_A", "CLKB")):
            s.add(Instance(f"NAND_{side}", sub["nand"],
                           {"A": "ENS", "B": clk_in, "C": fb_in, "Y": f"N{side}", **rails}))
            chain = [f"N{side}"] + [f"D{side}{i}" for i in range(1, self.delay_stages)] + [f"FB_{side}"]
            for i in range(self.delay_stages):
                inv(f"D{side}{i + 1}", chain[i], chain[i + 1], "delay")
            inv(f"DRV{side}1", f"FB_{side}", f"P{side}1", "drv1")
            inv(f"DRV{side}2", f"P{side}1", f"P{side}2", "drv2")
            inv(f"DRV{side}3", f"P{side}2", out, "drv3")
        return s

    def layout(self):
        from natep.blocks import noc_layout

        return noc_layout.draw(self)
