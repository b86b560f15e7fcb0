"""Guard rings."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from natep.layout import via

TAP_W = 410             # licon with licon.7 on both sides
LI_W = 330              # licon with li.5 on both sides
MET1_W = 410            # as wide as the tap, for a low-resistance tie
IMPLANT_OVER = 125      # nsd.5a and psd.5a
WELL_OVER = 215         # above difftap.10 (180), so that the well ring meets nwell.1 (840)
LICON_CLEAR = 50        # from the inner corner to a side's first licon, leaving licon.2 to the corner's
MCON_CLEAR = 70         # the same for mcons and ct.2

# Implant and well of each kind
KINDS = {"p+": ("psdm", None), "n+": ("nsdm", "nwell")}


@dataclass
class Ring:
    """A closed tap ring: its kind, the body net it ties, and the edges of its tap."""

    kind: str
    net: str
    inner: kdb.Box
    outer: kdb.Box

    @property
    def extent(self) -> kdb.Box:
        """Return the box of everything drawn, the implant and the well included."""
        return self.outer.enlarged(WELL_OVER if self.kind == "n+" else IMPLANT_OVER)

    def side_y(self, side: str) -> int:
        """Return the centre line of the bottom or top side."""
        if side == "bottom":
            return (self.outer.bottom + self.inner.bottom) // 2
        return (self.outer.top + self.inner.top) // 2

    def side_x(self, side: str) -> int:
        """Return the centre line of the left or right side."""
        if side == "left":
            return (self.outer.left + self.inner.left) // 2
        return (self.outer.right + self.inner.right) // 2


def _band(d, layer: str, outer: kdb.Box, inner: kdb.Box) -> None:
    """Draw the frame between two boxes as four rectangles."""
    d.rect(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    d.rect(layer, outer.left, inner.top, outer.right, outer.top)
    d.rect(layer, outer.left, inner.bottom, inner.left, inner.top)
    d.rect(layer, inner.right, inner.bottom, outer.right, inner.top)


def draw_ring(d, around: kdb.Box, kind: str, net: str) -> Ring:
    """Draw a closed tap ring whose tap starts at the edge of around, with licon, li, mcon and met1 all round."""
    if kind not in KINDS:
        raise ValueError(f"a ring is p+ or n+, not {kind!r}")
    r = d.tech.RULES
    inner = kdb.Box(around)
    outer = inner.enlarged(TAP_W)
    ring = Ring(kind, net, inner, outer)
    _band(d, "tap", outer, inner)

    # Implant and well
    implant, well = KINDS[kind]
    _band(d, implant, outer.enlarged(IMPLANT_OVER), inner.enlarged(-IMPLANT_OVER))
    if well:
        _band(d, well, outer.enlarged(WELL_OVER), inner.enlarged(-WELL_OVER))

    # Conductor bands on the tap's centre line
    half = TAP_W // 2
    centre = inner.enlarged(half)
    _band(d, "li", centre.enlarged(LI_W // 2), centre.enlarged(-LI_W // 2))
    _band(d, "met1", centre.enlarged(MET1_W // 2), centre.enlarged(-MET1_W // 2))

    # Cuts along the top and bottom sides end to end, then the left and right sides between them
    edge = r["licon.7"]
    for y in (centre.bottom, centre.top):
        via.licon_row(d, y, outer.left + edge, outer.right - edge)
        via.mcon_row(d, y, outer.left + edge, outer.right - edge)
    for x in (centre.left, centre.right):
        via.licon_column(d, x, inner.bottom + LICON_CLEAR, inner.top - LICON_CLEAR)
        via.mcon_column(d, x, inner.bottom + MCON_CLEAR, inner.top - MCON_CLEAR)
    return ring
