"""A single nfet_01v8 or pfet_01v8 with its gate contact and body tap: terminals D G S B.

w is the width of one finger (um), fingers the number of fingers; the
schematic holds one device with m = fingers.
"""

from __future__ import annotations

from natep.circuit import Device, Subckt
from natep.layout import mos as mosl
from natep.layout.draw import new_layout
from natep.prim.cell import Cell, ParamError, check_count, check_length

MAX_FINGERS = 32


class Mos(Cell):
    ports = ["D", "G", "S", "B"]

    def __init__(self, kind="nfet", w=1.0, l=0.15, fingers=2, name=None, tech="sky130"):
        if kind not in ("nfet", "pfet"):
            raise ParamError(f"a MOS is nfet or pfet, not {kind!r}")
        self.kind = kind
        super().__init__(name, tech)
        t = self.tech
        self.w = check_length("w", w, t.MOS_W_MIN, t.MOS_W_MAX)
        self.l = check_length("l", l, t.MOS_L_MIN, t.MOS_L_MAX, step_nm=10)
        self.fingers = check_count("fingers", fingers, 1, MAX_FINGERS)

    def params(self) -> dict:
        return {"w": self.w / 1000, "l": self.l / 1000, "fingers": self.fingers}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        s.add(Device("M1", self.kind, {"d": "D", "g": "G", "s": "S", "b": "B"},
                     {"w": self.w / 1000, "l": self.l / 1000, "m": self.fingers}))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        pins = mosl.draw_device(d, self.kind, self.w, self.l, self.fingers)
        for net, (x, y, layer) in pins.items():
            d.label(self.tech.LABEL_OF[layer], net, x, y)
        return ly, d
