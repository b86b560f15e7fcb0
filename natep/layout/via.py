"""Contacts and vias."""

from __future__ import annotations


def fit(a: int, b: int, size: int, space: int, grid: int = 5) -> list[int]:
    """Return the centres of as many cuts as fit in [a, b], centred, or [] when none fits."""
    room = b - a
    if room < size:
        return []
    n = (room - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = a + (room - used) // 2
    start -= start % grid
    return [start + size // 2 + i * (size + space) for i in range(n)]


def licon_column(d, xc: int, y0: int, y1: int, every: int = 1) -> list[int]:
    """Draw licons at x = xc over [y0, y1], every-th of those that fit, and return their y centres."""
    r = d.tech.RULES
    ys = fit(y0, y1, r["licon.1"], every * (r["licon.1"] + r["licon.2"]) - r["licon.1"])
    for y in ys:
        d.rect_c("licon", xc, y, r["licon.1"], r["licon.1"])
    return ys


def licon_row(d, yc: int, x0: int, x1: int) -> list[int]:
    r = d.tech.RULES
    xs = fit(x0, x1, r["licon.1"], r["licon.2"])
    for x in xs:
        d.rect_c("licon", x, yc, r["licon.1"], r["licon.1"])
    return xs


def mcon_column(d, xc: int, y0: int, y1: int, every: int = 1) -> list[int]:
    r = d.tech.RULES
    ys = fit(y0, y1, r["ct.1"], every * (r["ct.1"] + r["ct.2"]) - r["ct.1"])
    for y in ys:
        d.rect_c("mcon", xc, y, r["ct.1"], r["ct.1"])
    return ys


def mcon_row(d, yc: int, x0: int, x1: int) -> list[int]:
    r = d.tech.RULES
    xs = fit(x0, x1, r["ct.1"], r["ct.2"])
    for x in xs:
        d.rect_c("mcon", x, yc, r["ct.1"], r["ct.1"])
    return xs


VIA_PAD = 320   # via1 with via.5a and m2.5 on every side


def via1_pad(d, xc: int, yc: int) -> None:
    """Draw one via1 with its met1 and met2 pads."""
    r = d.tech.RULES
    d.rect_c("via", xc, yc, r["via.1a"], r["via.1a"])
    d.rect_c("met1", xc, yc, VIA_PAD, VIA_PAD)
    d.rect_c("met2", xc, yc, VIA_PAD, VIA_PAD)


VIA2_PAD = (280, 370)   # met2 around via2: via2.4 (40) across, via2.5 (85) along
VIA2_M3 = 330           # met3 around via2: m3.4 (65) on every side


def via2_at(d, xc: int, yc: int) -> None:
    """Draw a via2 with its met2 pad, where a met2 drop meets a met3 track."""
    r = d.tech.RULES
    d.rect_c("met2", xc, yc, *VIA2_PAD)
    d.rect_c("via2", xc, yc, r["via2.1a"], r["via2.1a"])


def via2_pad(d, xc: int, yc: int) -> None:
    """Draw one via2 with its met2 pad and a met3 pad."""
    via2_at(d, xc, yc)
    d.rect_c("met3", xc, yc, VIA2_M3, VIA2_M3)


def poly_contact(d, xc: int, yc: int, li: tuple[int, int] = (230, 350), met1: tuple[int, int] = (290, 350)) -> None:
    """Draw a poly licon with its li pad, mcon and met1 pad."""
    r = d.tech.RULES
    d.rect_c("licon", xc, yc, r["licon.1"], r["licon.1"])
    d.rect_c("li", xc, yc, *li)
    d.rect_c("mcon", xc, yc, r["ct.1"], r["ct.1"])
    d.rect_c("met1", xc, yc, *met1)
