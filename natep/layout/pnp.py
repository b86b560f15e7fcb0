"""Vertical PNP."""

from __future__ import annotations

import klayout.db as kdb

from natep.layout import via
from natep.layout.ring import LI_W, MET1_W, TAP_W

# Emitter of pnp_05v5_W3p40L3p40, the only size that Magic extracts as that model
EMITTER = 3400

# Met2 over an emitter in an array; under 3 um, so the met2 spacing stays m2.2
EMITTER_M2 = 2900

# Base and collector wiring of an array, nm
STACK_M2 = 370          # met2 pad of a via1 and via2 stack: m2.5 around via1, via2.5 around via2
STACK_DY = 1200         # base stacks above and below the row's centre line, clear of the emitter strap
STRAP_W = 1000          # met2 strap of the outer emitters
BASE_M3 = 480           # met3 base straps
EXIT_M3 = 1000          # met3 that brings Q1's emitter out


class Geometry:
    """Spacings of one unit from the kit's rules, nm from the emitter's centre."""

    def __init__(self, tech):
        r = tech.RULES
        half = EMITTER // 2

        # Base tap, clear of the emitter by diff/tap spacing and by wide-met1 spacing
        gap = max(r["difftap.3"], r["m1.3ab"], r["psd.5a"] + r["nsd.5a"])
        self.base_in = tech.snap(half + gap)
        self.base_line = self.base_in + TAP_W // 2

        # N-well around the base tap
        self.well = self.base_in + TAP_W + r["difftap.10"]

        # Collector tap, far enough out that two units' wells keep nwell.2a across a shared tap
        gap = max(r["difftap.11"], (r["nwell.2a"] - TAP_W + 1) // 2)
        self.collector_in = tech.snap(self.well + gap)
        self.collector_line = self.collector_in + TAP_W // 2

        # Unit pitch, two units sharing one collector tap
        self.pitch = 2 * self.collector_line


def emitter(d, xc: int, yc: int) -> kdb.Box:
    """Draw a p+ emitter with licons all over it under li and met1, and return its met1 plate."""
    r = d.tech.RULES
    half = EMITTER // 2
    box = kdb.Box(xc - half, yc - half, xc + half, yc + half)
    d.rect("diff", box.left, box.bottom, box.right, box.top)
    grown = box.enlarged(r["psd.5a"])
    d.rect("psdm", grown.left, grown.bottom, grown.right, grown.top)

    # Licons in a square array, licon.5c inside the diffusion
    edge = r["licon.5c"]
    for x in via.fit(box.left + edge, box.right - edge, r["licon.1"], r["licon.2"]):
        for y in via.fit(box.bottom + edge, box.top - edge, r["licon.1"], r["licon.2"]):
            d.rect_c("licon", x, y, r["licon.1"], r["licon.1"])
    d.rect("li", box.left, box.bottom, box.right, box.top)

    # Mcons, m1.5 inside the plate on every side
    edge = r["m1.5"]
    for x in via.fit(box.left + edge, box.right - edge, r["ct.1"], r["ct.2"]):
        for y in via.fit(box.bottom + edge, box.top - edge, r["ct.1"], r["ct.2"]):
            d.rect_c("mcon", x, y, r["ct.1"], r["ct.1"])
    d.rect("met1", box.left, box.bottom, box.right, box.top)
    return box


def emitter_via1(d, xc: int, yc: int) -> kdb.Box:
    """Draw via1s all over an emitter's plate under a met2 plate, and return the met2 plate."""
    r = d.tech.RULES
    half = EMITTER_M2 // 2
    edge = r["via.5a"]
    for x in via.fit(xc - half + edge, xc + half - edge, r["via.1a"], r["via.2"]):
        for y in via.fit(yc - half + edge, yc + half - edge, r["via.1a"], r["via.2"]):
            d.rect_c("via", x, y, r["via.1a"], r["via.1a"])
    return d.rect_c("met2", xc, yc, EMITTER_M2, EMITTER_M2)


def tap_grid(d, kind: str, xs: list[int], ys: list[int]) -> None:
    """Draw a tap mesh along the centre lines xs (vertical) and ys (horizontal), with licon, li, mcon and met1 on it.

    One x and one y line on each side make a closed ring. Cuts run end to end along the
    horizontal lines, and along the vertical lines only between them, clear of the crossings.
    """
    r = d.tech.RULES
    implant = {"p+": "psdm", "n+": "nsdm"}[kind]
    over = r["psd.5a"] if kind == "p+" else r["nsd.5a"]
    half = TAP_W // 2
    x0, x1 = xs[0] - half, xs[-1] + half
    y0, y1 = ys[0] - half, ys[-1] + half

    # Tap, implant, li and met1 bands
    for layer, width in (("tap", TAP_W), (implant, TAP_W + 2 * over), ("li", LI_W), ("met1", MET1_W)):
        w = width // 2
        ext = w - half
        for y in ys:
            d.rect(layer, x0 - ext, y - w, x1 + ext, y + w)
        for x in xs:
            d.rect(layer, x - w, y0 - ext, x + w, y1 + ext)

    # Cuts along the horizontal lines, licon.7 in from the tap's ends
    edge = r["licon.7"]
    for y in ys:
        for x in via.fit(x0 + edge, x1 - edge, r["licon.1"], r["licon.2"]):
            d.rect_c("licon", x, y, r["licon.1"], r["licon.1"])
        for x in via.fit(x0 + edge, x1 - edge, r["ct.1"], r["ct.2"]):
            d.rect_c("mcon", x, y, r["ct.1"], r["ct.1"])

    # Cuts along the vertical lines, between the horizontal ones
    licon_clear = r["licon.2"] - (TAP_W - r["licon.1"]) // 2
    mcon_clear = r["ct.2"] - (TAP_W - r["ct.1"]) // 2
    for x in xs:
        for below, above in zip(ys, ys[1:]):
            lo, hi = below + half, above - half
            for y in via.fit(lo + licon_clear, hi - licon_clear, r["licon.1"], r["licon.2"]):
                d.rect_c("licon", x, y, r["licon.1"], r["licon.1"])
            for y in via.fit(lo + mcon_clear, hi - mcon_clear, r["ct.1"], r["ct.2"]):
                d.rect_c("mcon", x, y, r["ct.1"], r["ct.1"])


def base(d, g: Geometry, xc: int, yc: int) -> None:
    """Draw the n+ base ring and the n-well under it."""
    line = g.base_line
    tap_grid(d, "n+", [xc - line, xc + line], [yc - line, yc + line])
    d.rect("nwell", xc - g.well, yc - g.well, xc + g.well, yc + g.well)


def base_stack(d, xc: int, yc: int) -> None:
    """Draw via1 and via2 stacked on a base ring's met1, under a met2 pad."""
    r = d.tech.RULES
    d.rect_c("via", xc, yc, r["via.1a"], r["via.1a"])
    d.rect_c("met2", xc, yc, STACK_M2, STACK_M2)
    d.rect_c("via2", xc, yc, r["via2.1a"], r["via2.1a"])


def unit(d, g: Geometry, xc: int, yc: int) -> kdb.Box:
    """Draw one transistor without its collector tap, and return its emitter plate."""
    box = emitter(d, xc, yc)
    base(d, g, xc, yc)
    return box


def draw_single(d) -> tuple[dict, int]:
    """Draw one transistor with its collector ring.

    Returns the met1 label points of C, B and E, and the centre line of the collector ring's sides.
    """
    g = Geometry(d.tech)
    unit(d, g, 0, 0)
    line = g.collector_line
    tap_grid(d, "p+", [-line, line], [-line, line])
    marker(d, line)
    return {"E": (0, 0), "B": (-g.base_line, 0), "C": (-line, 0)}, line


def draw_array(d) -> tuple[dict, int]:
    """Draw nine transistors 3 by 3 in one collector mesh: Q1 in the middle, Q8 around it.

    Returns the met1 label points of E1, E8, B and C, and the centre line of the outer collector ring.
    """
    g = Geometry(d.tech)
    p = g.pitch
    centres = [(i * p, j * p) for j in (-1, 0, 1) for i in (-1, 0, 1)]
    for x, y in centres:
        unit(d, g, x, y)
        emitter_via1(d, x, y)

    # Collector mesh, shared between neighbours
    lines = [k * p + p // 2 for k in (-2, -1, 0, 1)]
    tap_grid(d, "p+", lines, lines)
    marker(d, lines[-1])

    # Outer emitters joined by a met2 loop through their centres, around Q1
    w = STRAP_W // 2
    for y in (-p, p):
        d.rect("met2", -p - w, y - w, p + w, y + w)
    for x in (-p, p):
        d.rect("met2", x - w, -p - w, x + w, p + w)

    # Base rings joined by met3: two straps along each row, one up the left side
    line = g.base_line
    w = BASE_M3 // 2
    ys = []
    for j in (-1, 0, 1):
        for dy in (-STACK_DY, STACK_DY):
            y = j * p + dy
            ys.append(y)
            for i in (-1, 0, 1):
                for x in (i * p - line, i * p + line):
                    base_stack(d, x, y)
            d.rect("met3", -p - line - w, y - w, p + line + w, y + w)
    x = -p - line
    d.rect("met3", x - w, ys[0] - w, x + w, ys[-1] + w)

    # Bring Q1's emitter out on met3 to the right side, between the middle row's base straps,
    # because the met1, met2 and met3 around it all close on themselves otherwise.
    r = d.tech.RULES
    w = EXIT_M3 // 2
    half = EMITTER_M2 // 2
    edge = r["via2.5"]
    for x in via.fit(-half + edge, half - edge, r["via2.1a"], r["via2.2"]):
        for y in via.fit(-w + edge, w - edge, r["via2.1a"], r["via2.2"]):
            d.rect_c("via2", x, y, r["via2.1a"], r["via2.1a"])
    d.rect("met3", -half, -w, lines[-1] + TAP_W // 2, w)
    return {"E1": (0, 0), "E8": (p, 0), "B": (-line, 0), "C": (lines[0], 0)}, lines[-1]


def marker(d, line: int) -> None:
    """Mark the whole device, out to the collector tap's outer edge, with the pnp layer."""
    edge = line + TAP_W // 2
    d.rect("pnp", -edge, -edge, edge, edge)
