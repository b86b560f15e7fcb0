"""Precision poly resistor drawing."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from natep.layout import via
from natep.layout.ring import Ring, draw_ring

MET2_W = via.VIA_PAD    # met2 link between two via1 pads, as wide as the pads


def slot_size(rules: dict) -> tuple[int, int]:
    """Return the width and length of a head's licon slot (licon.1b, licon.1c)."""
    enc = 2 * rules["li.5"]
    return rules["licon.1b + 2 * li.5"] - enc, rules["licon.1c + li.5"] - enc


def head_length(rules: dict) -> int:
    """Return the poly of a head outside poly_rs.

    Magic reads a head as that poly grown 80 nm into the body and wants it to reach
    2.16 um past the body, so the slot with licon.8a beyond it is drawn.
    """
    return slot_size(rules)[1] + rules["licon.8a"]


def strip_space(rules: dict) -> int:
    """Return the space between neighbouring strips (poly.9)."""
    return rules["poly.9"]


def ring_clear(rules: dict) -> int:
    """Return the space from the strips to the tie ring's tap.

    The resistor's psdm (rpm.4) and the ring's psdm (psd.5a) are kept psdm.1 apart,
    which is more than poly.9 asks between the resistor and the tap.
    """
    return max(rules["poly.9"], rules["rpm.4"] + rules["psdm.1"] + rules["psd.5a"])


def slot_centres(rules: dict, x0: int, w: int) -> list[int]:
    """Return the x centres of a head's licon slots, licon.8a inside the poly and licon.2c apart."""
    edge = rules["licon.8a"]
    return via.fit(x0 + edge, x0 + w - edge, slot_size(rules)[0], rules["licon.2c"])


@dataclass
class Strip:
    """One resistor segment along y: its poly's x span and the met1 of its two heads."""

    x0: int
    x1: int
    bottom: kdb.Box
    top: kdb.Box

    @property
    def xc(self) -> int:
        return (self.x0 + self.x1) // 2

    def head(self, end: str) -> kdb.Box:
        return self.bottom if end == "bottom" else self.top


def draw_strip(d, x0: int, w: int, body: int) -> Strip:
    """Draw one segment from (x0, 0): poly, poly_rs over the body, npc, and licon, li, mcon and met1 on both heads."""
    r = d.tech.RULES
    head = head_length(r)
    top = 2 * head + body
    d.rect("poly", x0, 0, x0 + w, top)
    d.rect("poly_rs", x0, head, x0 + w, head + body)
    e = r["rpm.5"]
    d.rect("npc", x0 - e, -e, x0 + w + e, top + e)

    # Each head's slots run from the body's edge outwards
    xs = slot_centres(r, x0, w)
    slot_w, slot_l = slot_size(r)
    half = slot_w // 2
    pads = []
    for y0 in (head - slot_l, head + body):
        y1 = y0 + slot_l
        for x in xs:
            d.rect("licon", x - half, y0, x + half, y1)
        enc = r["li.5"]
        pad = kdb.Box(xs[0] - half - enc, y0 - enc, xs[-1] + half + enc, y1 + enc)
        d.rect("li", pad.left, pad.bottom, pad.right, pad.top)
        for x in xs:
            via.mcon_column(d, x, pad.bottom + r["m1.5"], pad.top - r["m1.5"])
        d.rect("met1", pad.left, pad.bottom, pad.right, pad.top)
        pads.append(pad)
    return Strip(x0, x0 + w, pads[0], pads[1])


def draw_row(d, w: int, body: int, count: int) -> list[Strip]:
    """Draw count segments side by side from x = 0, with the urpm and psdm that they share."""
    r = d.tech.RULES
    pitch = w + strip_space(r)
    strips = [draw_strip(d, i * pitch, w, body) for i in range(count)]

    # Implants over every strip
    x1 = strips[-1].x1
    y1 = 2 * head_length(r) + body
    p = r["rpm.4"]
    d.rect("psdm", -p, -p, x1 + p, y1 + p)
    u = r["rpm.3"]
    grow = max(0, r["urpm.1a"] - (x1 + 2 * u))
    side = -(-grow // (2 * d.tech.GRID)) * d.tech.GRID
    d.rect("urpm", -u - side, -u, x1 + u + side, y1 + u)
    return strips


def join(d, a: Strip, b: Strip, end: str, adjacent: bool) -> None:
    """Join the heads of two segments at one end: on met1 when they are neighbours, else on met2 over the heads between."""
    ha, hb = a.head(end), b.head(end)
    if adjacent:
        d.rect("met1", min(ha.left, hb.left), ha.bottom, max(ha.right, hb.right), ha.top)
        return
    y = (ha.bottom + ha.top) // 2 // d.tech.GRID * d.tech.GRID
    for s in (a, b):
        via.via1_pad(d, s.xc, y)
    h = MET2_W // 2
    d.rect("met2", min(a.xc, b.xc) - h, y - h, max(a.xc, b.xc) + h, y + h)


def tie_ring(d, strips: list[Strip], body: int, net: str) -> Ring:
    """Draw a p+ tap ring around the segments, ring_clear from their poly."""
    r = d.tech.RULES
    c = ring_clear(r)
    y1 = 2 * head_length(r) + body
    return draw_ring(d, kdb.Box(strips[0].x0 - c, -c, strips[-1].x1 + c, y1 + c), "p+", net)


def tie_heads(d, strip: Strip, ring: Ring) -> None:
    """Strap both heads of a segment to the nearer side of the ring on met1."""
    left = strip.xc - ring.inner.left < ring.inner.right - strip.xc
    for pad in (strip.bottom, strip.top):
        if left:
            d.rect("met1", ring.side_x("left"), pad.bottom, pad.right, pad.top)
        else:
            d.rect("met1", pad.left, pad.bottom, ring.side_x("right"), pad.top)


def ring_tie(ring: Ring) -> kdb.Box:
    """Return the ring's bottom side, the tie that a ring drawn around the cell straps to."""
    return kdb.Box(ring.outer.left, ring.outer.bottom, ring.outer.right, ring.inner.bottom)


def centre(box: kdb.Box, grid: int = 5) -> tuple[int, int]:
    return (box.left + box.right) // 2 // grid * grid, (box.bottom + box.top) // 2 // grid * grid
