"""Single MOS cell."""

from __future__ import annotations

from natep.circuit import Device, Subckt
from natep.layout import mos as mosl
from natep.layout.draw import new_layout
from natep.prim.cell import Cell, ParamError, check_count, check_length

MAX_FINGERS = 32


class Mos(Cell):
    """One nfet_01v8 or pfet_01v8 with its gate contact and body tap."""

    ports = ["D", "G", "S", "B"]

    def __init__(self, kind="nfet", w=1.0, l=0.15, fingers=2, name=None, tech="sky130"):
        if kind not in ("nfet", "pfet"):
            raise ParamError(f"a MOS is nfet or pfet, not {kind!r}")
        self.kind = kind
        super().__init__(name, tech)
        t = self.tech
        self.w = check_length("w", w, t.MOS_W_MIN, t.MOS_W_MAX)
        # Keep l on a 10 nm step, so that the gate contact at a finger's centre is on grid.
        self.l = check_length("l", l, t.MOS_L_MIN, t.MOS_L_MAX, step_nm=10)
        self.fingers = check_count("fingers", fingers, 1, MAX_FINGERS)

    def params(self) -> dict:
        return {"w": self.w / 1000, "l": self.l / 1000, "fingers": self.fingers}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        # Count each finger as one copy in m
        s.add(Device("M1", self.kind, {"d": "D", "g": "G", "s": "S", "b": "B"},
                     {"w": self.w / 1000, "l": self.l / 1000, "m": self.fingers,
                      **mosl.alternating(self.w, self.fingers)}))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        pins = mosl.draw_device(d, self.kind, self.w, self.l, self.fingers)

        # Label the pins
        for net, (x, y, layer) in pins.items():
            d.label(self.tech.LABEL_OF[layer], net, x, y)
        return ly, d
