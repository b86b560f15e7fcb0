"""Inverter cell."""

from __future__ import annotations

from natep.circuit import Device, Subckt
from natep.layout import mos as mosl
from natep.prim import cmos
from natep.prim.cell import Cell, check_count, check_length

MAX_FINGERS = 32


class Inverter(Cell):
    kind = "inv"
    ports = ["A", "Y", "VDD", "VSS"]

    def __init__(self, wn=0.42, wp=0.84, l=0.15, fingers=1, name=None, tech="sky130"):
        super().__init__(name, tech)
        t = self.tech
        self.wn = check_length("wn", wn, t.MOS_W_MIN, t.MOS_W_MAX)
        self.wp = check_length("wp", wp, t.MOS_W_MIN, t.MOS_W_MAX)
        # Keep l on the 10 nm step of the NAND and MOS cells, which need a gate's
        # centre on the 5 nm grid for its contact. This cell's contact is off the gates.
        self.l = check_length("l", l, t.MOS_L_MIN, t.MOS_L_MAX, step_nm=10)
        self.fingers = check_count("fingers", fingers, 1, MAX_FINGERS)

    def params(self) -> dict:
        return {"wn": self.wn / 1000, "wp": self.wp / 1000, "l": self.l / 1000, "fingers": self.fingers}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        # Count each finger as one copy in m
        w = {"l": self.l / 1000, "m": self.fingers}
        s.add(Device("MN", "nfet", {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"},
                     {"w": self.wn / 1000, **w, **mosl.alternating(self.wn, self.fingers)}))
        s.add(Device("MP", "pfet", {"d": "Y", "g": "A", "s": "VDD", "b": "VDD"},
                     {"w": self.wp / 1000, **w, **mosl.alternating(self.wp, self.fingers)}))
        return s

    def layout(self, labels: bool = True):
        nf = self.fingers
        # Alternate rail and output strips under one shared input
        spec = cmos.GateSpec(
            name=self.name, wn=self.wn, wp=self.wp, l=self.l, nf=nf,
            n_nets=["VSS" if i % 2 == 0 else "Y" for i in range(nf + 1)],
            p_nets=["VDD" if i % 2 == 0 else "Y" for i in range(nf + 1)],
            inputs=["A"] * nf, shared_input=True, labels=labels,
        )
        return cmos.draw(spec, self.tech)
