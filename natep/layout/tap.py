"""Body tap and rail."""

from __future__ import annotations

import klayout.db as kdb

from natep.layout import via

TAP_Y0 = 100            # bottom tap, whose implant reaches 25 nm below the origin
TAP_H = 410             # licon with licon.7 above and below
RAIL_H = 480            # met1 rail height


def tap_rail(d, x0: int, x1: int, y0: int) -> tuple[int, int]:
    """Draw a tap from (x0, y0) with its met1 rail and return the y span of its li bar."""
    r = d.tech.RULES
    y1 = y0 + TAP_H
    d.rect("tap", x0, y0, x1, y1)
    yc = (y0 + y1) // 2
    xs = via.licon_row(d, yc, x0 + r["licon.7"], x1 - r["licon.7"])
    h = r["licon.1"] // 2
    li0, li1 = xs[0] - h - r["li.5"], xs[-1] + h + r["li.5"]
    d.rect("li", li0, yc - h, li1, yc + h)
    via.mcon_row(d, yc, li0, li1)
    rail = rail_box(x0, x1, y0)
    d.rect("met1", rail.left, rail.bottom, rail.right, rail.top)
    return (yc - h, yc + h)


def rail_box(x0: int, x1: int, y0: int) -> kdb.Box:
    """Return the met1 rail that tap_rail draws from (x0, y0)."""
    yc = y0 + TAP_H // 2
    return kdb.Box(x0, yc - RAIL_H // 2, x1, yc + RAIL_H // 2)
