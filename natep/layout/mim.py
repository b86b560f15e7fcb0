"""MiM capacitor plates."""

from __future__ import annotations

import klayout.db as kdb

from natep.layout.via import fit

BOT_TAB = 1000  # met3 beyond capm.3 at each end, where BOT is labelled and can be met from below
STRAP_COLUMNS = 2  # via3 columns under the met4 strap


def top_plate(d, x0: int, y0: int, w: int, l: int) -> kdb.Box:
    """Draw capm w by l from (x0, y0), a strap of via3 columns down its middle and met4 on them; return the strap.

    Only a strap of met4 is drawn, not a plate over the whole capm. Magic counts met4 over
    the capm as coupling to the met3 plate below, which the capm (the top plate itself)
    screens in silicon: a met4 cover of a 5 x 5 um capm added 2.5 fF, about 4% of the
    capacitor, to the extracted netlist.
    """
    r = d.tech.RULES
    d.rect("capm", x0, y0, x0 + w, y0 + l)

    # Place the via3 columns in the middle of the capm, inside capm.4
    size, inset, space = r["via3.1"], r["capm.4"], r["via3.2"]
    xs = fit(x0 + inset, x0 + w - inset, size, space)
    ys = fit(y0 + inset, y0 + l - inset, size, space)
    if not xs or not ys:
        raise ValueError(f"capm {w} x {l} nm holds no via3 inside capm.4")
    if len(xs) > STRAP_COLUMNS:
        span = STRAP_COLUMNS * size + (STRAP_COLUMNS - 1) * space
        left = x0 + (w - span) // 2
        left -= left % d.tech.GRID
        xs = [left + size // 2 + k * (size + space) for k in range(STRAP_COLUMNS)]
    for x in xs:
        for y in ys:
            d.rect_c("via3", x, y, size, size)

    # Cover the vias with met4 by m4.3
    grow = size // 2 + r["m4.3"]
    return d.rect("met4", xs[0] - grow, ys[0] - grow, xs[-1] + grow, ys[-1] + grow)


def bottom_plate(d, plates: list[kdb.Box]) -> tuple[int, int]:
    """Draw one met3 plate under every capm box by capm.3 and a tab at each end; return a point of the left tab.

    Both ends get a tab, so that the first and last plates see the same met3 around them.
    """
    r = d.tech.RULES
    enclose = r["capm.3"]
    x0 = min(b.left for b in plates) - enclose
    y0 = min(b.bottom for b in plates) - enclose
    x1 = max(b.right for b in plates) + enclose
    y1 = max(b.top for b in plates) + enclose
    d.rect("met3", x0 - BOT_TAB, y0, x1 + BOT_TAB, y1)
    return x0 - BOT_TAB // 2, mid(y0, y1)


def mid(a: int, b: int, grid: int = 5) -> int:
    """Return the grid point at or below the middle of a and b."""
    m = (a + b) // 2
    return m - m % grid
