"""Rows of gates: the flop and the synchroniser."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from natep.layout import via
from natep.layout.via import VIA2_PAD, via2_at
from natep.layout.draw import copy_cell, new_layout
from natep.layout.mos import PAD_M1, STRAP_W
from natep.prim.nand import INPUT_NAMES

# Routing: met2 drops from the pins to horizontal met3 tracks over the row
TRACK_W = 330           # via2 (200) with m3.4 (65) on both sides
TRACK_SPACE = 300       # m3.2
TRACK_PITCH = TRACK_W + TRACK_SPACE
TRACK_MIN_LEN = 730     # m3.6, 0.24 um^2 at 330 nm wide
VIA2 = 200              # via2.1a
PAD_VIA1 = (260, 320)   # met2 around via1 on an input pad: m2.4 (55) across, m2.5 (85) along
DROP_W = 140            # m2.1
NECK_MIN = 500          # half a via1 pad, half a via2 pad and m2.2, rounded up
M2_SPACE = 140          # m2.2
M1_SPACE = 140          # m1.2
GAP_TO_NEXT = 100       # from a gap via pad's centre to the next cell's origin
EDGE_MARGIN = 450       # from the last gap via pad's centre to the row's right end
CUT_CLEAR = 180         # half a via1 cut, half a via2 cut and 5 nm between, so vias never stack
TIE_W = 700             # the column left of sync2 that ties the first D high


@dataclass
class Pin:
    net: str
    x: int
    y: int              # pad or via centre
    down_only: bool     # a pad whose drop must go down, past no met2 of its cell
    kind: str           # "pad", "gap" or "out"
    span: tuple = ()    # for "out": the y span of the output link


@dataclass
class Row:
    """Gates placed in a row, with their pins and the routing tracks."""

    x0: int = 0
    x1: int = 0
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)      # net -> y
    bands: dict = field(default_factory=dict)       # rail layers' y spans
    segs: dict = field(default_factory=dict)        # net -> track's x span
    t1: int = 0


def _meta_bands(d) -> dict:
    """Return the y spans of the rail, tap and well layers of a gate."""
    m = d.meta
    r = d.tech.RULES
    imp = r["nsd.5a"]
    nw = r["difftap.10"]
    li = d.region("li")
    bands = {}
    for side, tap in (("n", m["tap_n"]), ("p", m["tap_p"])):
        band = kdb.Box(m["x_left"], tap[0], m["x_right"], tap[1])
        lib = (li & kdb.Region(band)).bbox()
        bands[f"li_{side}"] = (lib.bottom, lib.top)
    rails = d.region("met1") & kdb.Region(kdb.Box(m["x_left"], 0, m["x_right"], m["tap_n"][1] + 200))
    bands["met1_n"] = (rails.bbox().bottom, rails.bbox().top)
    tap_bottom = (d.region("tap") & kdb.Region(kdb.Box(m["x_left"], 0, m["x_right"], m["mid_n"]))).bbox()
    tap_top = (d.region("tap") & kdb.Region(kdb.Box(m["x_left"], m["mid_p"], m["x_right"], 10**7))).bbox()
    bands["tap_n"] = (tap_bottom.bottom, tap_bottom.top)
    bands["tap_p"] = (tap_top.bottom, tap_top.top)
    top_rail = d.region("met1") & kdb.Region(kdb.Box(m["x_left"], tap_top.bottom - 200, m["x_right"], 10**7))
    bands["met1_p"] = (top_rail.bbox().bottom, top_rail.bbox().top)
    bands["psdm"] = (tap_bottom.bottom - imp, m["mid_n"])
    bands["nsdm"] = (m["mid_p"], tap_top.top + imp)
    bands["nwell"] = (m["ypb"] - 300, tap_top.top + nw)

    # Implants of the device rows
    low = (d.region("nsdm") & kdb.Region(kdb.Box(m["x_left"], m["mid_n"], m["x_right"], m["ypb"]))).bbox()
    high = (d.region("psdm") & kdb.Region(kdb.Box(m["x_left"], m["mid_n"], m["x_right"], m["mid_p"]))).bbox()
    bands["nsdm_row"] = (low.bottom, low.top)
    bands["psdm_row"] = (high.bottom, high.top)
    return bands


def _common_bands(drawers) -> dict:
    """Return the spans that every gate of a row covers."""
    each = [_meta_bands(dr) for dr in drawers]
    out = {}
    for key in each[0]:
        lo = max(b[key][0] for b in each)
        hi = min(b[key][1] for b in each)
        if hi <= lo:
            raise ValueError(f"the gates of a row share no {key} span")
        out[key] = (lo, hi)
    return out


def _fill_rails(d, bands: dict, x0: int, x1: int) -> None:
    """Draw taps, rails, implants and well from x0 to x1, over the cells' own."""
    r = d.tech.RULES
    imp, nw = r["nsd.5a"], r["difftap.10"]
    for layer, key in (("tap", "tap_n"), ("tap", "tap_p"), ("li", "li_n"), ("li", "li_p"),
                       ("met1", "met1_n"), ("met1", "met1_p")):
        d.rect(layer, x0, bands[key][0], x1, bands[key][1])
    d.rect("psdm", x0 - imp, bands["psdm"][0], x1 + imp, bands["psdm"][1])
    d.rect("nsdm", x0 - imp, bands["nsdm"][0], x1 + imp, bands["nsdm"][1])
    d.rect("nwell", x0 - nw, bands["nwell"][0], x1 + nw, bands["nwell"][1])
    d.rect("nsdm", x0 - imp, bands["nsdm_row"][0], x1 + imp, bands["nsdm_row"][1])
    d.rect("psdm", x0 - imp, bands["psdm_row"][0], x1 + imp, bands["psdm_row"][1])


def place_gates(d, gates: list, layouts: dict) -> Row:
    """Place the gates left to right and list their pins.

    gates holds (instance name, input nets, output net); layouts maps an input
    count to (cell, drawer) of that gate.
    """
    row = Row()
    metas = {k: dr.meta for k, (_, dr) in layouts.items()}
    t1s = {m["pads"]["A"][1] for m in metas.values()}
    if len(t1s) != 1 or len({(m["ypb"], m["tap_p"]) for m in metas.values()}) != 1:
        raise ValueError("the gates of a row must share their input tracks, PMOS row and taps")
    row.t1 = t1s.pop()
    row.bands = _common_bands([dr for _, dr in layouts.values()])
    row.x0 = min(m["x_left"] for m in metas.values())

    x = 0
    for i, (name, ins, out) in enumerate(gates):
        k = len(ins)
        cell, dr = layouts[k]
        m = dr.meta
        d.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))

        # Gap column right of the cell, clear of its met2
        met2_right = dr.region("met2").bbox().right
        xg = met2_right + M2_SPACE + via.VIA_PAD // 2
        xg += -xg % d.tech.GRID

        for j, net in enumerate(ins):
            px, py = m["pads"][INPUT_NAMES[j]]
            if j < k - 1:
                row.pins.append(Pin(net, x + px, py, True, "pad"))
                continue

            # Take the last input, whose pad sits under the output link, out to the gap on met1
            h = PAD_M1[1] // 2
            d.rect("met1", x + px, py - h, x + xg + via.VIA_PAD // 2, py + h)
            row.pins.append(Pin(net, x + xg, py, False, "gap"))
        row.pins.append(Pin(out, x + m["out_x"], 0, False, "out", m["out_y"]))

        # Step to the next cell, clear of the gap's via pad on met1 and met2
        step = xg + (EDGE_MARGIN if i == len(gates) - 1 else GAP_TO_NEXT)
        nxt = x + step
        if nxt + row.x0 < x + m["x_right"]:
            raise ValueError(f"gate {name} overlaps the next one")
        x = nxt
    row.x1 = x + row.x0
    return row


def assign_tracks(row: Row, ports: dict, share: tuple = ()) -> None:
    """Give each net a met3 track with the left-edge rule.

    Port nets run to the row's ends (D and the left end, Q and the right end, the
    others both). Nets in share go on one track, in the order given, left to right.
    A net with a pad that may only drop goes on a track below its lowest such pad.
    """
    half = TRACK_W // 2
    spans = {}
    limit = {}
    avoid = {}
    for p in row.pins:
        a, b = spans.get(p.net, (p.x, p.x))
        spans[p.net] = (min(a, p.x), max(b, p.x))
        if p.down_only:
            limit[p.net] = min(limit.get(p.net, 10**9), p.y - CUT_CLEAR)
        elif p.kind == "gap":
            avoid.setdefault(p.net, []).append(p.y)
    segs = {}
    for net, (a, b) in spans.items():
        a, b = a - half, b + half
        if net in ports.get("left", ()):
            a = row.x0
        if net in ports.get("right", ()):
            b = row.x1
        if b - a < TRACK_MIN_LEN:
            grow = (TRACK_MIN_LEN - (b - a) + 9) // 10 * 5
            a, b = a - grow, b + grow
        segs[net] = (a, b)

    # Candidate track heights: below the lower pads, then above
    top_low = row.t1 - CUT_CLEAR
    lows = [top_low - i * TRACK_PITCH for i in range(12)]
    highs = [top_low + (i + 1) * TRACK_PITCH for i in range(8)]

    used: dict[int, list] = {}

    def fits(y, a, b, net=None):
        if any(abs(y - yp) < CUT_CLEAR for yp in avoid.get(net, ())):
            return False
        return all(b + TRACK_SPACE <= aa or bb + TRACK_SPACE <= a for aa, bb in used.get(y, []))

    def take(net, y):
        used.setdefault(y, []).append(segs[net])
        row.tracks[net] = y

    def place(nets, candidates):
        for net in nets:
            a, b = segs[net]
            for y in candidates(net):
                if y <= limit.get(net, 10**9) and fits(y, a, b, net):
                    take(net, y)
                    break
            else:
                raise ValueError(f"no met3 track left for net {net}")

    # Shared nets first, on one track
    if share:
        lo = min(segs[n][0] for n in share)
        hi = max(segs[n][1] for n in share)
        for y in lows:
            if all(y <= limit.get(n, 10**9) for n in share) and all(fits(y, lo, hi, n) for n in share):
                for n in share:
                    take(n, y)
                break
        else:
            raise ValueError(f"no shared met3 track for {', '.join(share)}")

    # Then by left end, the constrained nets low, the others high first
    rest = sorted((n for n in segs if n not in row.tracks), key=lambda n: segs[n])
    place([n for n in rest if n in limit], lambda n: lows)
    place([n for n in rest if n not in limit], lambda n: highs + lows)
    row.segs = segs


def route(d, row: Row) -> None:
    """Draw the tracks, the drops from every pin and their vias."""
    h3 = TRACK_W // 2
    for net, (a, b) in row.segs.items():
        y = row.tracks[net]
        d.rect("met3", a, y - h3, b, y + h3)
    for p in row.pins:
        y = row.tracks[p.net]
        if p.kind == "pad":
            pad_via(d, p.x, p.y)
            if y > p.y:
                raise ValueError(f"pad of {p.net} at ({p.x}, {p.y}) cannot drop to a track above it")
            _drop(d, p.x, y, p.y, PAD_VIA1[0])
        elif p.kind == "gap":
            via.via1_pad(d, p.x, p.y)
            _drop(d, p.x, y, p.y, VIA2_PAD[0])
        else:
            # Run the output link on to the track, as wide as the link
            lo, hi = p.span
            sw = STRAP_W // 2
            if y < lo:
                d.rect("met2", p.x - sw, y, p.x + sw, lo)
            elif y > hi:
                d.rect("met2", p.x - sw, hi, p.x + sw, y)
        via2_at(d, p.x, y)


def pad_via(d, x: int, y: int) -> None:
    """Draw a via1 on a met1 input pad, with its met2 pad."""
    # Keep the met2 pad narrow across, so that a drop's via2 pad one finger away clears it
    d.rect_c("via", x, y, 150, 150)
    d.rect_c("met2", x, y, *PAD_VIA1)


def _drop(d, x: int, y0: int, y1: int, pad_w: int) -> None:
    """Join a via1 pad and a via2 pad on met2 at x."""
    lo, hi = sorted((y0, y1))
    # Fill a short drop to the pads' width, because a thin neck between two pads
    # leaves notches narrower than m2.2.
    w = pad_w if hi - lo < NECK_MIN else DROP_W
    if hi > lo:
        d.rect("met2", x - w // 2, lo, x + w // 2, hi)


def draw_flop(flop, gates: list, labels: bool = True):
    """Draw the gates of a flop in one row in the order given, routed on met2 and met3.

    gates holds (instance name, input nets, output net), as place_gates takes them.
    """
    tech = flop.tech
    g3 = flop.gate(3)
    ly3, d3 = g3.layout(labels=False)
    g2 = flop.gate(2)
    ly2, d2 = g2.layout(t1_min=d3.meta["pads"]["A"][1], labels=False)

    ly, d = new_layout(flop.name, tech)
    layouts = {3: (copy_cell(ly, ly3, g3.name), d3), 2: (copy_cell(ly, ly2, g2.name), d2)}
    row = place_gates(d, gates, layouts)
    assign_tracks(row, {"left": ("D", "CLK", "CLRB"), "right": ("Q", "CLK", "CLRB")}, share=("D", "Q"))
    route(d, row)
    _fill_rails(d, row.bands, row.x0, row.x1)

    d.meta = {"row": row}
    if labels:
        _label_ports(d, row, {"D": "D", "CLK": "CLK", "CLRB": "CLRB", "Q": "Q"})
    return ly, d


def _label_ports(d, row: Row, names: dict) -> None:
    """Label each port on its track, and the rails."""
    for net, label in names.items():
        a, b = row.segs[net]
        x = (a + b) // 2 // 5 * 5
        d.label("met3_label", label, x, row.tracks[net])
    _label_rails(d, row.bands, row.x0, row.x1)


def _label_rails(d, bands: dict, x0: int, x1: int) -> None:
    """Label VSS and VDD mid-way along their rails."""
    xm = (x0 + x1) // 2 // 5 * 5
    d.label("met1_label", "VSS", xm, sum(bands["met1_n"]) // 2 // 5 * 5)
    d.label("met1_label", "VDD", xm, sum(bands["met1_p"]) // 2 // 5 * 5)


def draw_sync2(sync, labels: bool = True):
    """Draw two flops side by side, with the first D tied to VDD in a column on the left."""
    tech = sync.tech
    fly, fd = sync.flop.layout(labels=False)
    frow = fd.meta["row"]
    width = frow.x1 - frow.x0

    ly, d = new_layout(sync.name, tech)
    fcell = copy_cell(ly, fly, sync.flop.name)
    for i in range(2):
        d.cell.insert(kdb.CellInstArray(fcell.cell_index(), kdb.Trans(i * width, 0)))

    # Tie the first D to the VDD rail
    x0 = frow.x0 - TIE_W
    xt = frow.x0 - TIE_W // 2
    yd = frow.tracks["D"]
    y_rail = sum(frow.bands["met1_p"]) // 2 // 5 * 5
    h3 = TRACK_W // 2
    d.rect("met3", xt - h3 - 5, yd - h3, frow.x0, yd + h3)
    via2_at(d, xt, yd)
    d.rect("met2", xt - DROP_W // 2, yd, xt + DROP_W // 2, y_rail)
    via.via1_pad(d, xt, y_rail)
    _fill_rails(d, frow.bands, x0, frow.x0)

    # Keep the places that a block routes to
    x1 = frow.x1 + width
    d.meta = {"row": frow, "x0": x0, "x1": x1, "width": width}
    if not labels:
        return ly, d

    # Label the ports on the tracks of the flops
    for net, label, x in (("CLRB", "EN", frow.x0 + width), ("CLK", "CLK", frow.x0 + width),
                          ("Q", "ENS", x1 - 400)):
        d.label("met3_label", label, x, frow.tracks[net])
    _label_rails(d, frow.bands, x0, x1)
    return ly, d
