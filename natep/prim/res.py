"""Precision poly resistor cells."""

from __future__ import annotations

from natep.circuit import Device, Subckt
from natep.layout import res as resl
from natep.layout.draw import new_layout
from natep.prim.cell import Cell, ParamError, check_count, check_length

MAX_SEGMENTS = 16
MAX_RATIO = 8
MAX_DUMMIES = 4


def check_width(tech, w) -> int:
    """Return a kit width of res_xhigh_po in nm, refusing any other."""
    try:
        v = float(w)
    except (TypeError, ValueError):
        raise ParamError(f"w must be a number of um, not {w!r}") from None
    widths = ", ".join(f"{width:g}" for width in tech.RES_WIDTHS)
    if not any(abs(v - width) < 1e-9 for width in tech.RES_WIDTHS):
        raise ParamError(f"w = {v:g} um is not a width of res_xhigh_po; the kit's widths are {widths} um")
    return round(v * 1000)


def check_body(tech, l, parts: int) -> int:
    """Return the body length of one of parts equal segments of l um, in nm."""
    total = check_length("l", l, 0, tech.RES_L_MAX)
    if total % (parts * tech.GRID):
        raise ParamError(f"l = {total / 1000:g} um does not split into {parts} equal segments "
                         f"on the {tech.GRID} nm grid")
    body = total // parts
    least = round(tech.RES_L_MIN * 1000)
    if body < least:
        raise ParamError(f"a segment of {body / 1000:g} um is under the least body length of "
                         f"res_xhigh_po, {least / 1000:g} um (lmin of the kit's Magic generator)")
    return body


class Res(Cell):
    """A res_xhigh_po of equal segments joined in a serpentine, inside a p+ tap ring."""

    kind = "res"
    ports = ["R0", "R1", "B"]

    def __init__(self, w, l, segments=1, name=None, tech="sky130"):
        super().__init__(name, tech)
        self.w = check_width(self.tech, w)
        self.segments = check_count("segments", segments, 1, MAX_SEGMENTS)
        self.body = check_body(self.tech, l, self.segments)

    def params(self) -> dict:
        return {"w": self.w / 1000, "l": self.body * self.segments / 1000, "segments": self.segments}

    def chain(self) -> list[str]:
        """Return the nets along the chain, R0 to R1."""
        return ["R0"] + [f"N{i}" for i in range(1, self.segments)] + ["R1"]

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        nets = self.chain()
        for i in range(self.segments):
            s.add(Device(f"R{i + 1}", "res", {"r0": nets[i], "r1": nets[i + 1], "b": "B"},
                         {"w": self.w / 1000, "l": self.body / 1000, "m": 1}))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        strips = resl.draw_row(d, self.w, self.body, self.segments)

        # Serpentine: the first joint at the top, then alternate ends
        for i in range(self.segments - 1):
            resl.join(d, strips[i], strips[i + 1], "top" if i % 2 == 0 else "bottom", adjacent=True)
        last = "top" if self.segments % 2 else "bottom"

        ring = resl.tie_ring(d, strips, self.body, "B")
        tie = resl.ring_tie(ring)
        d.meta = {"ties": {"B": (tie, "bottom")}}

        # Pin labels on met1
        d.label("met1_label", "R0", *resl.centre(strips[0].bottom))
        d.label("met1_label", "R1", *resl.centre(strips[-1].head(last)))
        d.label("met1_label", "B", *resl.centre(tie))
        return ly, d


def pair_order(ratio: int) -> list[str]:
    """Return the units of a pair in a row: RB's split around RA, the larger half on the right for an odd ratio."""
    left = ratio // 2
    return ["B"] * left + ["A"] + ["B"] * (ratio - left)


class ResPair(Cell):
    """Two matched res_xhigh_po of one and of ratio unit segments, in one common-centroid row."""

    kind = "rpair"
    ports = ["RA0", "RA1", "RB0", "RB1", "B"]

    def __init__(self, w, l, ratio, dummies=2, name=None, tech="sky130"):
        super().__init__(name, tech)
        self.w = check_width(self.tech, w)
        self.body = check_body(self.tech, l, 1)
        self.ratio = check_count("ratio", ratio, 1, MAX_RATIO)
        self.dummies = check_count("dummies", dummies, 0, MAX_DUMMIES)
        if self.dummies % 2:
            raise ParamError(f"dummies = {self.dummies} must be even")

    def params(self) -> dict:
        return {"w": self.w / 1000, "l": self.body / 1000, "ratio": self.ratio, "dummies": self.dummies}

    def row(self) -> list[str]:
        end = ["D"] * (self.dummies // 2)
        return end + pair_order(self.ratio) + end

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        size = {"w": self.w / 1000, "l": self.body / 1000, "m": 1}
        s.add(Device("RA1", "res", {"r0": "RA0", "r1": "RA1", "b": "B"}, dict(size)))
        nets = ["RB0"] + [f"NB{i}" for i in range(1, self.ratio)] + ["RB1"]
        for i in range(self.ratio):
            s.add(Device(f"RB{i + 1}", "res", {"r0": nets[i], "r1": nets[i + 1], "b": "B"}, dict(size)))

        # Dummies, both heads on the body
        for i in range(self.dummies):
            s.add(Device(f"RD{i + 1}", "res", {"r0": "B", "r1": "B", "b": "B"}, dict(size)))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        row = self.row()
        strips = resl.draw_row(d, self.w, self.body, len(row))

        # RB's units in series from left to right, joined at alternate ends
        places = [i for i, unit in enumerate(row) if unit == "B"]
        for k in range(len(places) - 1):
            a, b = places[k], places[k + 1]
            resl.join(d, strips[a], strips[b], "top" if k % 2 == 0 else "bottom", adjacent=b == a + 1)
        last = "top" if self.ratio % 2 else "bottom"

        ring = resl.tie_ring(d, strips, self.body, "B")
        for i, unit in enumerate(row):
            if unit == "D":
                resl.tie_heads(d, strips[i], ring)
        tie = resl.ring_tie(ring)
        d.meta = {"ties": {"B": (tie, "bottom")}}

        # Pin labels on met1
        a = strips[row.index("A")]
        d.label("met1_label", "RA0", *resl.centre(a.bottom))
        d.label("met1_label", "RA1", *resl.centre(a.top))
        d.label("met1_label", "RB0", *resl.centre(strips[places[0]].bottom))
        d.label("met1_label", "RB1", *resl.centre(strips[places[-1]].head(last)))
        d.label("met1_label", "B", *resl.centre(tie))
        return ly, d
