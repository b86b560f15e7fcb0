"""Cuts: rows of licon and mcon, and via1 pads with their metal."""

from __future__ import annotations


def fit(a: int, b: int, size: int, space: int, grid: int = 5) -> list[int]:
    """Centres of as many cuts of `size` with `space` between them as fit in [a, b], centred.

    The span [a, b] is what is left after the enclosure margins; an empty list
    means that not even one cut fits.
    """
    room = b - a
    if room < size:
        return []
    n = (room - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = a + (room - used) // 2
    start -= start % grid
    return [start + size // 2 + i * (size + space) for i in range(n)]


def licon_column(d, xc: int, y0: int, y1: int) -> list[int]:
    """Licons centred on x = xc, spread over [y0, y1]; returns their y centres."""
    r = d.tech.RULES
    ys = fit(y0, y1, r["licon.1"], r["licon.2"])
    for y in ys:
        d.rect_c("licon", xc, y, r["licon.1"], r["licon.1"])
    return ys


def licon_row(d, yc: int, x0: int, x1: int) -> list[int]:
    r = d.tech.RULES
    xs = fit(x0, x1, r["licon.1"], r["licon.2"])
    for x in xs:
        d.rect_c("licon", x, yc, r["licon.1"], r["licon.1"])
    return xs


def mcon_column(d, xc: int, y0: int, y1: int) -> list[int]:
    r = d.tech.RULES
    ys = fit(y0, y1, r["ct.1"], r["ct.2"])
    for y in ys:
        d.rect_c("mcon", xc, y, r["ct.1"], r["ct.1"])
    return ys


def mcon_row(d, yc: int, x0: int, x1: int) -> list[int]:
    r = d.tech.RULES
    xs = fit(x0, x1, r["ct.1"], r["ct.2"])
    for x in xs:
        d.rect_c("mcon", x, yc, r["ct.1"], r["ct.1"])
    return xs


VIA_PAD = 320   # via1 150 nm plus 85 nm (via.5a, m2.5) on every side


def via1_pad(d, xc: int, yc: int) -> None:
    """One via1 with a met1 and a met2 pad that enclose it by via.5a / m2.5 on all sides."""
    r = d.tech.RULES
    d.rect_c("via", xc, yc, r["via.1a"], r["via.1a"])
    d.rect_c("met1", xc, yc, VIA_PAD, VIA_PAD)
    d.rect_c("met2", xc, yc, VIA_PAD, VIA_PAD)
