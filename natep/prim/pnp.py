"""Vertical PNP cells."""

from __future__ import annotations

import klayout.db as kdb

from natep.circuit import Device, Subckt
from natep.layout import pnp as pnpl
from natep.layout.draw import new_layout
from natep.layout.ring import MET1_W
from natep.prim.cell import Cell, ParamError, check_count

# Emitter area ratios drawn: one unit, or Q1 inside eight units 3 by 3
RATIOS = (1, 8)


class Pnp(Cell):
    """pnp_05v5_W3p40L3p40: one unit (C B E), or a 1:8 common-centroid array (E1 E8 B C)."""

    kind = "pnp"

    def __init__(self, ratio=1, name=None, tech="sky130"):
        super().__init__(name, tech)
        self.ratio = check_count("ratio", ratio, 1, max(RATIOS))
        if self.ratio not in RATIOS:
            raise ParamError(f"ratio = {self.ratio} is not drawn; only 1 (one unit) and 8 (a 3 x 3 array)")
        self.ports = ["C", "B", "E"] if self.ratio == 1 else ["E1", "E8", "B", "C"]

    def params(self) -> dict:
        return {"ratio": self.ratio}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        if self.ratio == 1:
            s.add(Device("Q1", "pnp", {"c": "C", "b": "B", "e": "E"}, {"m": 1}))
            return s

        # The eight outer units as one device of m = 8, which netgen matches against the eight it extracts
        s.add(Device("Q1", "pnp", {"c": "C", "b": "B", "e": "E1"}, {"m": 1}))
        s.add(Device("Q8", "pnp", {"c": "C", "b": "B", "e": "E8"}, {"m": self.ratio}))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        labels, line = pnpl.draw_single(d) if self.ratio == 1 else pnpl.draw_array(d)
        for net, (x, y) in labels.items():
            d.label(self.tech.LABEL_OF["met1"], net, x, y)

        # Offer the collector's bottom met1 band as the tie of a ring drawn around the cell
        w = MET1_W // 2
        tie = kdb.Box(-line - w, -line - w, line + w, -line + w)
        d.meta = {"ties": {"C": (tie, "bottom")}}
        return ly, d
