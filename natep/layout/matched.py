"""Matched device arrays."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from natep.layout import mos as mosl
from natep.layout import via
from natep.layout.mos import STRAP_W
from natep.layout.ring import WELL_OVER, draw_ring
from natep.layout.tap import TAP_H, rail_box, tap_rail

# Vertical plan of a row, from the bottom of its diffusion
GATE_BAR = 400          # down to the gate bar's centre: li.3 (170) and m1.2 to the strips' li and straps
BAR_H = 330             # licon with licon.8a above and below
BUS_PITCH = 500         # 320 nm via pads on 140 nm or more of met2 and met1 space
DRAIN_UP = 250          # from the top of the diffusion to the first drain bus
S_BAR_H = 480           # the source bar, wide for a small IR drop
ROW_GAP = 140           # m1.2 between one row's source bar and the next row's lowest via pad

# Columns that join the buses of a net across rows
COLUMN_CLEAR = 600      # from the diffusion's end to the first column
COLUMN_PITCH = 700
COLUMN_W = 330          # met3 over via2

# Ring clearance from each layer's extent (nm)
RING_CLEAR = {"diff": 270, "poly": 55, "li": 130, "met1": 140, "nsdm": 125, "psdm": 125, "npc": 0, "met2": 0, "met3": 0}

HALF_PAD = via.VIA_PAD // 2
POLY_PAD = 330          # licon.1 with licon.8a on both sides


@dataclass
class Unit:
    """Two fingers of one device around a shared drain strip."""

    device: str
    left: int           # the left finger's index in its row


@dataclass
class Array:
    """Where the parts of a drawn array are, for the cell's ports and ties."""

    ports: dict = field(default_factory=dict)        # net -> (x, y, layer)
    ties: dict = field(default_factory=dict)         # net -> (kdb.Box, side)
    strips: list = field(default_factory=list)       # per row: the MosCore of the row


def _check_rows(rows: list[list[str]], dummies: int) -> None:
    if not rows or any(not r for r in rows):
        raise ValueError("an array needs at least one unit in every row")
    if len({len(r) for r in rows}) != 1:
        raise ValueError("every row of an array must hold the same number of units")
    if dummies % 2:
        raise ValueError(f"{dummies} dummies cannot be split between the two ends of a row")


def draw_array(d, kind: str, w: int, l: int, rows: list[list[str]], nets: dict, dummies: int,
               source: str = "S", body: str = "B", ring: bool = False) -> Array:
    """Draw rows of two-finger units with a common source, dummies at both ends, and a body tie.

    rows lists, bottom row first, the device of each unit left to right. nets maps a
    device to its drain and gate nets, {"A": ("DA", "GA")}. Each net gets a bus in every
    row, as long as the row's units, so that every device sees the same wiring; a net
    with more than one bus gets a column that joins them. The body is a closed tap ring
    with ring, and a tap bar under the array otherwise.
    """
    _check_rows(rows, dummies)
    r = d.tech.RULES
    out = Array()
    end = dummies // 2
    nf = 2 * len(rows[0]) + dummies
    gate_nets = list(dict.fromkeys(g for _, g in nets.values()))
    drain_nets = list(dict.fromkeys(dn for dn, _ in nets.values()))
    buses: dict[str, list[int]] = {}
    bus_span = None
    s_bars = []
    rails = []

    # Rows, bottom first
    y0 = 0
    for row in rows:
        y_gb = y0 - GATE_BAR
        y_gate = {net: y_gb - BUS_PITCH * (j + 1) for j, net in enumerate(gate_nets)}
        y_drain = {net: y0 + w + DRAIN_UP + BUS_PITCH * j for j, net in enumerate(drain_nets)}
        y_s = y_drain[drain_nets[-1]] + HALF_PAD + r["m1.2"] + S_BAR_H // 2
        core = mosl.layout_core(kind, w, l, nf, 0, y0)
        # Give the two outer source strips of the units, which carry one finger's current where
        # every inner one carries two, every other contact, so that each finger sees about the
        # same drop in its source contacts. The extracted offset that this was judged on is mostly
        # Magic's, which gives the rightmost end finger less drop however the cell is turned.
        ends = {end, nf - end}
        mosl.draw_core(d, core, set(range(nf + 1)), y_gb - BAR_H // 2, y0 + w + r["poly.8"], sparse=ends)
        units = [Unit(dev, end + 2 * u) for u, dev in enumerate(row)]
        out.strips.append(core)
        contacts = []

        # Unit gates: one bar under both fingers, contacted over the drain strip
        for unit in units:
            xg = core.strip_x(unit.left + 1)
            d.rect("poly", core.fingers[unit.left][0], y_gb - BAR_H // 2, core.fingers[unit.left + 1][1],
                   y_gb + BAR_H // 2)
            via.poly_contact(d, xg, y_gb)
            y_bus = y_gate[nets[unit.device][1]]
            d.rect("met1", xg - STRAP_W // 2, y_bus, xg + STRAP_W // 2, y_gb)
            via.via1_pad(d, xg, y_bus)
            contacts.append(xg)

        # Dummy gates: one bar at each end, contacted outside the units and tied to the end strip
        if end:
            lo = core.fingers[0][0]
            hi = core.fingers[end - 1][1]
            x_bar = min(lo, hi - POLY_PAD)
            d.rect("poly", x_bar, y_gb - BAR_H // 2, hi, y_gb + BAR_H // 2)
            x_left = x_bar + POLY_PAD // 2
            lo = core.fingers[nf - end][0]
            hi = core.fingers[nf - 1][1]
            x_bar = max(hi, lo + POLY_PAD)
            d.rect("poly", lo, y_gb - BAR_H // 2, x_bar, y_gb + BAR_H // 2)
            x_right = x_bar - POLY_PAD // 2
            for xc, strip in ((x_left, 0), (x_right, nf)):
                via.poly_contact(d, xc, y_gb)
                contacts.append(xc)
                xs = core.strip_x(strip)
                d.rect("met1", min(xs - STRAP_W // 2, xc), y_gb - 175, max(xs + STRAP_W // 2, xc), y_gb + 175)

        # One npc band over every poly licon of the row
        e = r["licon.1"] // 2 + r["licon.15"]
        d.rect("npc", min(contacts) - e, y_gb - e, max(contacts) + e, y_gb + e)

        # Straps: sources up to the bar, drains to their bus
        sw = STRAP_W // 2
        drains = {}
        for i in range(nf + 1):
            xc = core.strip_x(i)
            ys = via.mcon_column(d, xc, *core.li[i], 2 if i in ends else 1)
            bottom = ys[0] - r["ct.1"] // 2 - r["m1.5"]
            inner = end < i < nf - end
            if inner and (i - end) % 2 == 1:
                net = nets[units[(i - end) // 2].device][0]
                d.rect("met1", xc - sw, bottom, xc + sw, y_drain[net])
                via.via1_pad(d, xc, y_drain[net])
                drains[xc] = net
            else:
                if end and i in (0, nf):
                    bottom = y_gb - 175
                d.rect("met1", xc - sw, bottom, xc + sw, y_s)
        x_s0, x_s1 = core.strip_x(0) - sw, core.strip_x(nf) + sw
        s_bars.append(d.rect("met1", x_s0, y_s - S_BAR_H // 2, x_s1, y_s + S_BAR_H // 2))

        # Buses as long as the row's units, for every net
        span = (min(contacts[: len(units)] + list(drains)) - HALF_PAD, max(contacts[: len(units)] + list(drains)) + HALF_PAD)
        bus_span = span
        for net, y in list(y_gate.items()) + list(y_drain.items()):
            d.rect("met2", span[0], y - HALF_PAD, span[1], y + HALF_PAD)
            buses.setdefault(net, []).append(y)

        # Device implant
        imp = r["nsd.5a"]
        d.rect("nsdm" if kind == "nfet" else "psdm", core.x0 - imp, y0 - imp, core.x1 + imp, y0 + w + imp)

        # Tap bar under the row, where there is no ring
        lowest = min(y_gate.values()) - HALF_PAD
        if not ring:
            rails.append(_bar(d, kind, core, lowest))
            lowest = rails[-1].bottom

        # Next row, clear of this row's source bar
        y0 = y_s + S_BAR_H // 2 + ROW_GAP + (y0 - lowest)

    core = out.strips[0]
    x_lo, x_hi = core.x0, core.x1

    # Columns: gate nets on the left, drain nets on the right, each only where a net has two buses
    left = [n for n in gate_nets if len(buses[n]) > 1]
    right = [n for n in drain_nets if len(buses[n]) > 1 and n not in left]
    for j, net in enumerate(left):
        _column(d, net, buses[net], x_lo - COLUMN_CLEAR - j * COLUMN_PITCH, bus_span[0], out)
    for j, net in enumerate(right):
        _column(d, net, buses[net], x_hi + COLUMN_CLEAR + j * COLUMN_PITCH, bus_span[1], out)

    # Source bars joined by a met1 column past the right columns
    ys_src = [(b.bottom + b.top) // 2 for b in s_bars]
    if len(s_bars) > 1:
        xc = x_hi + COLUMN_CLEAR + len(right) * COLUMN_PITCH
        for b in s_bars:
            d.rect("met1", b.right - 5, b.bottom, xc + S_BAR_H // 2, b.top)
        d.rect("met1", xc - S_BAR_H // 2, s_bars[0].bottom, xc + S_BAR_H // 2, s_bars[-1].top)
    out.ports[source] = ((s_bars[0].left + s_bars[0].right) // 2 // 10 * 10, ys_src[0], "met1")

    # Ports of single-bus nets on their bus in the middle of the row
    x_mid = (bus_span[0] + bus_span[1]) // 2 // 10 * 10
    for net, ys in buses.items():
        if net not in out.ports:
            out.ports[net] = (x_mid, ys[0], "met2")

    # Body tie: a ring, or the rails of the rows' tap bars joined by a met1 column on the far left
    if ring:
        _ring(d, kind, body, out)
        return out
    if len(rails) > 1:
        xc = x_lo - COLUMN_CLEAR - len(left) * COLUMN_PITCH
        for rail in rails:
            d.rect("met1", xc - S_BAR_H // 2, rail.bottom, rail.left + 5, rail.top)
        d.rect("met1", xc - S_BAR_H // 2, rails[0].bottom, xc + S_BAR_H // 2, rails[-1].top)
    if kind == "pfet":
        r = d.tech.RULES
        nw = r["difftap.10"]
        box = _extent(d, {"diff": r["difftap.8"], "tap": nw})
        d.rect("nwell", *_edges(box))
    rail = rails[0]
    out.ties[body] = (rail, "bottom")
    out.ports[body] = ((rail.left + rail.right) // 2 // 10 * 10, (rail.bottom + rail.top) // 2 // 10 * 10, "met1")
    return out


def _column(d, net: str, ys: list[int], x: int, bus_end: int, out: Array) -> None:
    """Join the buses of a net at ys with a met3 column at x."""
    for y in ys:
        a, b = sorted((x, bus_end))
        d.rect("met2", a - HALF_PAD, y - HALF_PAD, b + HALF_PAD, y + HALF_PAD)
        via.via2_pad(d, x, y)
    h = COLUMN_W // 2
    d.rect("met3", x - h, min(ys) - h, x + h, max(ys) + h)
    out.ports[net] = (x, (min(ys) + max(ys)) // 2 // 10 * 10, "met3")


def _extent(d, margins: dict) -> kdb.Box:
    """Return the box that keeps each layer's margin from everything drawn so far."""
    box = kdb.Box()
    for layer, margin in margins.items():
        b = d.region(layer).bbox()
        if not b.empty():
            box += b.enlarged(margin)
    g = d.tech.GRID
    return kdb.Box(box.left // g * g, box.bottom // g * g, -(-box.right // g) * g, -(-box.top // g) * g)


def _ring(d, kind: str, body: str, out: Array) -> None:
    """Draw a closed tap ring around the array as its body tie, with the n-well of a PMOS array."""
    inner = _extent(d, RING_CLEAR)
    ring = draw_ring(d, inner, "p+" if kind == "nfet" else "n+", body)
    if kind == "pfet":
        d.rect("nwell", *_edges(ring.outer.enlarged(WELL_OVER)))
    side = kdb.Box(ring.outer.left, ring.outer.bottom, ring.outer.right, ring.inner.bottom)
    out.ties[body] = (side, "bottom")
    out.ports[body] = ((side.left + side.right) // 2 // 10 * 10, (side.bottom + side.top) // 2 // 10 * 10, "met1")


def _bar(d, kind: str, core, lowest: int) -> kdb.Box:
    """Draw a tap bar under a row, its rail m1.2 below the row's lowest via pad, and return the rail."""
    r = d.tech.RULES
    rail_top = lowest - r["m1.2"]
    y_tap = rail_top - rail_box(0, 1, 0).top
    y_tap -= y_tap % d.tech.GRID
    x0, x1 = core.x0 - mosl.EDGE, core.x1 + mosl.EDGE
    tap_rail(d, x0, x1, y_tap)
    imp = r["nsd.5a"]
    d.rect("psdm" if kind == "nfet" else "nsdm", x0 - imp, y_tap - imp, x1 + imp, y_tap + TAP_H + imp)
    return rail_box(x0, x1, y_tap)


def _edges(box: kdb.Box) -> tuple[int, int, int, int]:
    return box.left, box.bottom, box.right, box.top
