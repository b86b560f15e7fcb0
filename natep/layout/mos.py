"""MOS device drawing."""

from __future__ import annotations

from dataclasses import dataclass, field

from natep.layout import via
from natep.layout.tap import TAP_H, TAP_Y0, rail_box, tap_rail

# Source and drain strip lengths
# An end strip holds poly.7 (250 nm of diffusion past the gate) and a licon
# 55 nm from the gate (licon.11) and 60 nm inside the diffusion (licon.5c).
# An inner strip holds a licon with licon.11 on both sides.
SD_END = 290
SD_MID = 280
CONTACT_EDGE = 60       # licon.5c, along the strip too
LI_MIN_LEN = 350        # li.6 needs 330 nm at 170 nm wide; 20 nm spare


@dataclass
class MosCore:
    """The coordinates of one device, with diffusion along x and vertical gates.

    Strip i, for i from 0 to nf, is the source or drain strip left of finger i.
    """

    kind: str
    w: int
    l: int
    nf: int
    x0: int
    y0: int
    strips: list[tuple[int, int]] = field(default_factory=list)
    fingers: list[tuple[int, int]] = field(default_factory=list)
    contacts: dict[int, list[int]] = field(default_factory=dict)
    li: dict[int, tuple[int, int]] = field(default_factory=dict)

    @property
    def x1(self) -> int:
        return self.strips[-1][1]

    @property
    def y1(self) -> int:
        return self.y0 + self.w

    def strip_x(self, i: int) -> int:
        """Return the x centre of strip i's contact column."""
        a, b = self.strips[i]
        if i == 0:
            return b - SD_END // 2
        if i == self.nf:
            return a + SD_END // 2
        return (a + b) // 2

    def finger_x(self, i: int) -> int:
        a, b = self.fingers[i]
        return (a + b) // 2


def strip_lengths(nf: int) -> list[int]:
    """Return the length along x of each source and drain strip of a row of nf fingers, nm."""
    return [SD_END if i in (0, nf) else SD_MID for i in range(nf + 1)]


def junctions(w: int, nf: int, sides: list[tuple[int, int]]) -> dict[str, float]:
    """Return ad and as (um^2), pd and ps (um) of one copy of a device drawn as fingers of a row.

    sides holds the drain strip and the source strip of each of the device's fingers.
    A strip between two fingers is shared, so each finger takes half its area and
    perimeter, as Magic's extraction splits it. The perimeters include the gate edge.
    """
    if not sides:
        raise ValueError("a device needs at least one finger")
    lengths = strip_lengths(nf)
    total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for drain, source in sides:
        if abs(drain - source) != 1 or not (0 <= min(drain, source) and max(drain, source) <= nf):
            raise ValueError(f"strips {drain} and {source} are not the two sides of one finger of {nf}")
        for strip, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            share = 1.0 if strip in (0, nf) else 0.5
            total[area] += share * lengths[strip] * w
            total[perimeter] += share * 2 * (lengths[strip] + w)

    # Give one copy's share, because the device's m counts its fingers
    copies = len(sides)
    return {key: round(value / copies / (1e6 if key in ("ad", "as") else 1e3), 6) for key, value in total.items()}


def alternating(w: int, nf: int) -> dict[str, float]:
    """Return the junctions of one copy of a device whose fingers alternate source and drain strips from a source."""
    return junctions(w, nf, [(f + 1, f) if f % 2 == 0 else (f, f + 1) for f in range(nf)])


def layout_core(kind: str, w: int, l: int, nf: int, x0: int = 0, y0: int = 0) -> MosCore:
    """Place the strips and fingers of a device without drawing it."""
    m = MosCore(kind, w, l, nf, x0, y0)
    x = x0
    for i, length in enumerate(strip_lengths(nf)):
        m.strips.append((x, x + length))
        x += length
        if i < nf:
            m.fingers.append((x, x + l))
            x += l
    return m


def draw_core(d, m: MosCore, contacted, poly_lo: int | None = None, poly_hi: int | None = None,
              sparse=()) -> MosCore:
    """Draw the diffusion, the poly fingers and the contacts of the strips in contacted.

    Strips in sparse get every other contact. Implants and wells are left to the
    caller, so that neighbouring devices can share them.
    """
    r = d.tech.RULES
    d.rect("diff", m.x0, m.y0, m.x1, m.y1)
    lo = m.y0 - r["poly.8"] if poly_lo is None else poly_lo
    hi = m.y1 + r["poly.8"] if poly_hi is None else poly_hi
    if lo > m.y0 - r["poly.8"] or hi < m.y1 + r["poly.8"]:
        raise ValueError("poly must pass the diffusion by poly.8 at both ends")
    for a, b in m.fingers:
        d.rect("poly", a, lo, b, hi)
    half = r["licon.1"] // 2
    for i in sorted(contacted):
        xc = m.strip_x(i)
        ys = via.licon_column(d, xc, m.y0 + CONTACT_EDGE, m.y1 - CONTACT_EDGE, 2 if i in sparse else 1)
        if not ys:
            raise ValueError(f"w = {m.w} nm leaves no room for a contact")
        m.contacts[i] = ys
        ya = ys[0] - half - r["li.5"]
        yb = ys[-1] + half + r["li.5"]
        # Lengthen a short li strip
        if yb - ya < LI_MIN_LEN:
            grow = (LI_MIN_LEN - (yb - ya) + 9) // 10 * 5
            ya, yb = ya - grow, yb + grow
        d.rect("li", xc - half, ya, xc + half, yb)
        m.li[i] = (ya, yb)
    return m


# Whole device

STRAP_W = 230           # met1 over an mcon column, m1.4 each side
DIFF_TO_TAP = 300       # difftap.3 (270 nm) and 30 nm spare
EDGE = 135              # half of difftap.3, so that neighbouring cells can abut
PAD_M1 = (290, 350)     # m1.5 across, 90 nm along, 0.1015 um^2 over m1.6
POLY_BAR_H = 330        # licon with licon.8a above and below


def draw_device(d, kind: str, w: int, l: int, nf: int) -> dict:
    """Draw a whole nfet_01v8 or pfet_01v8 and return its pin positions by terminal."""
    r = d.tech.RULES
    half = r["licon.1"] // 2
    tap = (TAP_Y0, TAP_Y0 + TAP_H)
    y0 = tap[1] + DIFF_TO_TAP
    m = layout_core(kind, w, l, nf, 0, y0)

    # Stack the drain pads, the source bar and the gate pad above the diffusion.
    # Each gap holds the two half heights with m1.2 (140 nm) between them.
    y_vd = m.y1 + 250                  # drain via pads, poly licons far above (licon.14)
    y_s = y_vd + 450                   # half a via pad (160), half the bar (145), 5 spare
    y_g = y_s + 460                    # half the bar (145), half the G pad (175)
    draw_core(d, m, set(range(nf + 1)), m.y0 - r["poly.8"], y_g + POLY_BAR_H // 2)
    x_l, x_r = -EDGE, m.x1 + EDGE

    # Body tap and rail
    tap_rail(d, x_l, x_r, tap[0])
    d.meta = {"ties": {"B": (rail_box(x_l, x_r, tap[0]), "bottom")}}
    yc = (tap[0] + tap[1]) // 2

    # Drains to met2, sources to a met1 bar
    sw = STRAP_W // 2
    drains = [i for i in range(nf + 1) if i % 2 == 1]
    sources = [i for i in range(nf + 1) if i % 2 == 0]
    for i in range(nf + 1):
        xc = m.strip_x(i)
        ys = via.mcon_column(d, xc, *m.li[i])
        lo = ys[0] - half - r["m1.5"]
        if i in drains:
            d.rect("met1", xc - sw, lo, xc + sw, y_vd)
            via.via1_pad(d, xc, y_vd)
        else:
            d.rect("met1", xc - sw, lo, xc + sw, y_s)
    xs_d = [m.strip_x(i) for i in drains]
    xs_s = [m.strip_x(i) for i in sources]
    d.rect("met2", min(xs_d) - sw, y_vd - sw, max(xs_d) + sw, y_vd + sw)
    d.rect("met1", min(xs_s) - sw, y_s - PAD_M1[0] // 2, max(xs_s) + sw, y_s + PAD_M1[0] // 2)

    # Gate bar with a licon on every finger
    fx = [m.finger_x(i) for i in range(nf)]
    ext = half + r["licon.8a"]
    d.rect("poly", min(fx) - ext, y_g - POLY_BAR_H // 2, max(fx) + ext, y_g + POLY_BAR_H // 2)
    for x in fx:
        d.rect_c("licon", x, y_g, r["licon.1"], r["licon.1"])
    d.rect("li", min(fx) - ext, y_g - half, max(fx) + ext, y_g + half)
    xg = fx[len(fx) // 2]
    d.rect_c("mcon", xg, y_g, r["ct.1"], r["ct.1"])
    d.rect_c("met1", xg, y_g, *PAD_M1)
    e = half + r["licon.15"]
    d.rect("npc", min(fx) - e, y_g - e, max(fx) + e, y_g + e)

    # Implants and well
    imp = r["nsd.5a"]
    mid = (tap[1] + m.y0) // 2
    mid -= mid % d.tech.GRID
    tap_imp, dev_imp = ("psdm", "nsdm") if kind == "nfet" else ("nsdm", "psdm")
    d.rect(tap_imp, x_l - imp, tap[0] - imp, x_r + imp, mid)
    d.rect(dev_imp, x_l - imp, mid, x_r + imp, m.y1 + imp)
    if kind == "pfet":
        nw = r["difftap.10"]
        d.rect("nwell", x_l - nw, tap[0] - nw, x_r + nw, m.y1 + r["difftap.8"] + 120)
    return {
        "D": (xs_d[0], y_vd, "met2"),
        "S": (xs_s[0], y_s, "met1"),
        "G": (xg, y_g, "met1"),
        "B": ((x_l + x_r) // 2 // 5 * 5, yc, "met1"),
    }
