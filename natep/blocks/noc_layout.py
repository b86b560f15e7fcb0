"""NOC layout."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from natep.layout import via
from natep.layout.draw import Drawer, copy_cell, new_layout
from natep.layout.mos import PAD_M1, STRAP_W
from natep.layout.ring import TAP_W, WELL_OVER, Ring, draw_ring
from natep.prim.row import DROP_W, TRACK_W, VIA2, VIA2_PAD, pad_via, via2_at

# Rings
RING_CLEAR = 520        # cell box to the p+ tap, keeping the ring's psdm 380 nm (psdm.1) from the cells' own
WELL_GAP = 500          # p+ tap to the well of the n+ ring, which keeps the cells' wells nwell.2a away
RING_PAIR = RING_CLEAR + TAP_W + WELL_GAP + WELL_OVER + TAP_W + WELL_OVER
GROUP_GAP = 1500        # between the wells of neighbouring groups, over nwell.2a
DRIVER_GAP = 1500       # between the first driver stage and the second, whose rows lie higher

# Wires
SIGNAL_M2 = 230
OUT_M2 = 400            # CLK and CLKB, which carry the 1 pF load current
BAR_H = PAD_M1[1]       # met1 from an output strap to the next input pad
FB_RISE = 500           # the feedback leaves the last chain strap above its input pad, clear by m1.2
CUT_PITCH = 400         # via1, via2 and via3 arrays of a stack
STACK_PAD = 500         # 0.25 um^2 on a single cut, over m3.6 and m4.4a

# Channel between the sides, its met3 tracks counted from the axis
PITCH = 630             # TRACK_W and m3.2
CHANNEL = 2 * PITCH + TRACK_W // 2 + VIA2_PAD[1] // 2

# Left column and corridor
SPINE_W = 1200          # met4 VDD and VSS spines at the left edge
SPINE_GAP = 500
COLUMN_GAP = 1500       # between the cells of the left column, over nwell.2a
CORRIDOR = 2500         # from the synchroniser's right end to the NAND
SYNC_TIE = 350          # from the synchroniser's rail ends to its supply stacks
CLKIN_DROP = 800        # from the synchroniser's right end to the CLKIN riser
CLKIN_CLEAR = 600       # from the lowest shape of the left column to the CLKIN line
INV_VIA_RISE = 470      # the input inverter's output via, on its strap over the PMOS
CROSS_A = 3000          # the two feedback crossings of the channel, from the NAND's origin
CROSS_B = 3700
CONNECTORS = 3          # met4 ties from the VSS axis bus to each side
MARGIN = 500


@dataclass
class Side:
    """The places that the top cell routes to, in the side's own coordinates."""

    cell: kdb.Cell
    pads: dict = field(default_factory=dict)      # NAND input -> (x, y)
    fb: tuple = ()                                # (x, y) where the feedback leaves downwards
    out: tuple = ()                               # (x, y0, y1) of the output wire's right end
    vdd: kdb.Box = None                           # met4 VDD strap
    vss: kdb.Box = None                           # met4 VSS strap
    rings: list = field(default_factory=list)     # (group, Ring)
    rails: dict = field(default_factory=dict)     # group -> {body net: a point on its met1 rail}
    box: kdb.Box = None


def place(d: Drawer, cell: kdb.Cell, x: int, y: int, mirror: bool = False) -> None:
    trans = kdb.Trans(0, mirror, x, y)
    d.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))


def drop(d: Drawer, x: int, y0: int, y1: int) -> None:
    """Draw a vertical met2 wire."""
    lo, hi = sorted((y0, y1))
    d.rect("met2", x - DROP_W // 2, lo, x + DROP_W // 2, hi)


def track(d: Drawer, x0: int, x1: int, y: int) -> None:
    """Draw a horizontal met3 wire from x0 to x1, past each end by half its width."""
    lo, hi = sorted((x0, x1))
    h = TRACK_W // 2
    d.rect("met3", lo - h, y - h, hi + h, y + h)


def stack(d: Drawer, x: int, y: int, top: str, cuts: int = 2) -> None:
    """Draw vias from met1 up to top, cuts of each in a row along x."""
    levels = [("via", 150, "met1"), ("via2", VIA2, "met2"), ("via3", 200, "met3")]
    names = ["met1", "met2", "met3", "met4"]
    xs = [x + (2 * i - (cuts - 1)) * CUT_PITCH // 2 for i in range(cuts)]
    w = (cuts - 1) * CUT_PITCH + STACK_PAD
    for cut, size, below in levels[:names.index(top)]:
        for xc in xs:
            d.rect_c(cut, xc, y, size, size)
        d.rect_c(below, x, y, w, STACK_PAD)
        d.rect_c(names[names.index(below) + 1], x, y, w, STACK_PAD)


def ring_pair(d: Drawer, box: kdb.Box) -> tuple[Ring, Ring]:
    """Draw a p+ ring on VSS around box and an n+ ring on VDD around that."""
    inner = draw_ring(d, box.enlarged(RING_CLEAR), "p+", "VSS")
    outer = draw_ring(d, inner.outer.enlarged(WELL_GAP + WELL_OVER), "n+", "VDD")
    return inner, outer


def bridge(d: Drawer, x: int, y_rail: int, ring: Ring) -> None:
    """Tie a VDD rail inside the rings to the n+ ring's top side on met2."""
    y_ring = ring.side_y("top")
    via.via1_pad(d, x, y_rail)
    via.via1_pad(d, x, y_ring)
    d.rect("met2", x - SIGNAL_M2 // 2, y_rail, x + SIGNAL_M2 // 2, y_ring)


def _snap(v: int) -> int:
    return v // 5 * 5


def draw_side(noc, ly: kdb.Layout, cells: dict, metas: dict, boxes: dict) -> Side:
    """Draw one side: the NAND3 alone, the delay chain and the driver each in a p+ and an n+ ring."""
    tech = noc.tech
    side = Side(ly.create_cell(f"{noc.name}_side"))
    d = Drawer(ly, side.cell, tech)
    r = tech.RULES

    # NAND3 at the origin, its last input out to the right on met1
    nand = metas["nand"]
    place(d, cells["nand"], 0, 0)
    cx, cy = nand["pads"]["C"]
    x_gap = boxes["nand_met2"].right + r["m2.2"] + via.VIA_PAD // 2
    x_gap += -x_gap % tech.GRID
    d.rect("met1", cx, cy - PAD_M1[1] // 2, x_gap + via.VIA_PAD // 2, cy + PAD_M1[1] // 2)
    via.via1_pad(d, x_gap, cy)
    for name in ("A", "B"):
        pad_via(d, *nand["pads"][name])
    side.pads = {"A": nand["pads"]["A"], "B": nand["pads"]["B"], "C": (x_gap, cy)}
    x_nand, y_out = nand["out_x"], nand["out_y"][1]

    # Delay chain, its first input level with the NAND's output pads
    delay = metas["delay"]
    dbox = boxes["delay"]
    pitch = delay["x_right"] - delay["x_left"]
    x_chain = boxes["nand"].right + GROUP_GAP + RING_PAIR - dbox.left
    y_chain = y_out - delay["pads"]["A"][1]
    count = noc.delay_stages
    for i in range(count):
        place(d, cells["delay"], x_chain + i * pitch, y_chain)
    chain = kdb.Box(x_chain + dbox.left, y_chain + dbox.bottom,
                    x_chain + (count - 1) * pitch + dbox.right, y_chain + dbox.top)
    chain_p, chain_n = ring_pair(d, chain)
    side.rings += [("chain", chain_p), ("chain", chain_n)]

    # NAND output to the first stage on met2, then stage to stage on met1
    x_in = x_chain + delay["pads"]["A"][0]
    d.rect("met2", x_nand - SIGNAL_M2 // 2, y_out - SIGNAL_M2 // 2, x_in, y_out + SIGNAL_M2 // 2)
    pad_via(d, x_in, y_out)
    for i in range(count - 1):
        x0 = x_chain + i * pitch + delay["out_x"] - STRAP_W // 2
        x1 = x_chain + (i + 1) * pitch + delay["pads"]["A"][0] + PAD_M1[0] // 2
        d.rect("met1", x0, y_out - BAR_H // 2, x1, y_out + BAR_H // 2)

    # Driver: the first stage alone, the second and third abutted
    drv = [metas[f"drv{k}"] for k in (1, 2, 3)]
    dbx = [boxes[f"drv{k}"] for k in (1, 2, 3)]
    y_fb = y_out + FB_RISE
    y_drv = y_fb - drv[0]["pads"]["A"][1]
    x_drv1 = chain_n.extent.right + GROUP_GAP + RING_PAIR - dbx[0].left
    x_drv2 = x_drv1 + dbx[0].right + DRIVER_GAP - dbx[1].left
    x_drv3 = x_drv2 + drv[1]["x_right"] - drv[2]["x_left"]
    xs_drv = [x_drv1, x_drv2, x_drv3]
    for k, x in enumerate(xs_drv):
        place(d, cells[f"drv{k + 1}"], x, y_drv)
    driver = kdb.Box(x_drv1 + dbx[0].left, y_drv + min(b.bottom for b in dbx),
                     x_drv3 + dbx[2].right, y_drv + max(b.top for b in dbx))
    drv_p, drv_n = ring_pair(d, driver)
    side.rings += [("driver", drv_p), ("driver", drv_n)]

    # Feedback from the last stage to the driver, and down at the gap between the rings
    x_last = x_chain + (count - 1) * pitch + delay["out_x"]
    x_drv_in = x_drv1 + drv[0]["pads"]["A"][0]
    via.via1_pad(d, x_last, y_fb)
    d.rect("met2", x_last, y_fb - SIGNAL_M2 // 2, x_drv_in, y_fb + SIGNAL_M2 // 2)
    pad_via(d, x_drv_in, y_fb)
    x_fb = _snap((chain_n.extent.right + drv_n.extent.left) // 2)
    side.fb = (x_fb, y_fb)

    # Driver stage to stage on met1
    y_bar = y_drv + drv[1]["pads"]["A"][1]
    for k in (0, 1):
        x0 = xs_drv[k] + drv[k]["out_x"] - STRAP_W // 2
        x1 = xs_drv[k + 1] + drv[k + 1]["pads"]["A"][0] + PAD_M1[0] // 2
        d.rect("met1", x0, y_bar - BAR_H // 2, x1, y_bar + BAR_H // 2)

    # Output: via1 cuts along the last stage's bar, and met2 out through the rings
    outs = [xs_drv[2] + x for x in drv[2]["out_xs"]]
    x_right = drv_n.extent.right + MARGIN
    if len(outs) > 1:
        y_clk = y_bar
        cuts = outs[1:-1] + [(a + b) // 2 // 5 * 5 for a, b in zip(outs, outs[1:])]
        for x in cuts:
            d.rect_c("via", x, y_clk, 150, 150)
        x0 = min(cuts) - 75 - r["m2.5"]
    else:
        # Leave a lone drain strap above the input pad, as the feedback does
        y_clk = y_bar + FB_RISE
        via.via1_pad(d, outs[0], y_clk)
        x0 = outs[0]
    d.rect("met2", x0, y_clk - OUT_M2 // 2, x_right, y_clk + OUT_M2 // 2)
    side.out = (x_right, y_clk - OUT_M2 // 2, y_clk + OUT_M2 // 2)

    # VSS rails inside the rings to the p+ rings
    for ring, y, role in ((chain_p, y_chain, "delay"), (drv_p, y_drv, "drv3")):
        lo, hi = metas[role]["rail_n"]
        d.rect("met1", ring.inner.left - 100, y + lo, ring.inner.right + 100, y + hi)

    # VDD rails inside the rings to the n+ rings over the p+ rings
    y_vdd = sum(delay["tap_p"]) // 2
    side.rails["chain"] = {"VSS": (x_chain, y_chain + sum(delay["tap_n"]) // 2), "VDD": (x_chain, y_chain + y_vdd)}
    side.rails["driver"] = {"VSS": (x_drv3, y_drv + sum(drv[2]["tap_n"]) // 2),
                            "VDD": (x_drv3, y_drv + sum(drv[2]["tap_p"]) // 2)}
    chain_bridges = [_snap(x_chain + i * pitch + pitch // 2 - 200) for i in range(count)]
    for x in chain_bridges:
        bridge(d, x, y_chain + y_vdd, chain_n)
    driver_bridges = []
    for k, x0 in enumerate(xs_drv):
        y_rail = y_drv + sum(drv[k]["tap_p"]) // 2
        span = drv[k]["x_right"] - drv[k]["x_left"]
        n = max(1, span // 2000)
        for j in range(n):
            x = _snap(x0 + drv[k]["x_left"] + (2 * j + 1) * span // (2 * n))
            bridge(d, x, y_rail, drv_n)
            driver_bridges.append(x)

    # VSS: stacks on the NAND's rail and the p+ rings' bottom sides, under one met4 strap
    x_stack = _snap((nand["pads"]["B"][0] + x_gap) // 2)
    points = [(x_stack, sum(nand["tap_n"]) // 2)]
    for ring in (chain_p, drv_p):
        y = ring.side_y("bottom")
        n = max(2, (ring.outer.width()) // 3000)
        for j in range(n):
            points.append((_snap(ring.outer.left + (2 * j + 1) * ring.outer.width() // (2 * n)), y))
    for i, (x, y) in enumerate(points):
        stack(d, x, y, "met4", cuts=1 if i == 0 else 2)
    lo = min(y for _, y in points) - STACK_PAD // 2
    hi = max(y for _, y in points) + STACK_PAD // 2
    side.vss = kdb.Box(boxes["nand"].left, lo, x_right, hi)
    d.rect("met4", side.vss.left, lo, side.vss.right, hi)

    # VDD: stacks on the NAND's rail and the n+ rings' top sides, joined by met4
    y_top = drv_n.side_y("top")
    side.vdd = kdb.Box(boxes["nand"].left, y_top - STACK_PAD, x_right, y_top + STACK_PAD)
    d.rect("met4", side.vdd.left, side.vdd.bottom, side.vdd.right, side.vdd.top)
    y_nand_vdd = sum(nand["tap_p"]) // 2
    stack(d, x_stack, y_nand_vdd, "met4", cuts=1)
    d.rect("met4", x_stack - STACK_PAD, y_nand_vdd - STACK_PAD // 2, x_stack + STACK_PAD, y_top)
    y_chain_top = chain_n.side_y("top")
    for x in chain_bridges:
        stack(d, x, y_chain_top, "met4", cuts=1)
        d.rect("met4", x - STACK_PAD, y_chain_top - STACK_PAD // 2, x + STACK_PAD, y_top)
    for x in driver_bridges:
        stack(d, x, y_top, "met4", cuts=1)

    side.box = side.cell.bbox()
    return side


def draw(noc):
    """Draw the NOC: the synchroniser and input inverter on the left, side B above side A's mirror image."""
    tech = noc.tech
    ly, d = new_layout(noc.name, tech)
    parts = noc.parts()

    # Parts without labels, because a flattened label would name a net of the block
    cells, metas, boxes = {}, {}, {}
    for role, part in parts.items():
        pl, pd = part.layout(labels=False)
        cells[role] = copy_cell(ly, pl, part.name)
        metas[role] = dict(pd.meta)
        boxes[role] = pd.cell.bbox()
        if role == "nand":
            boxes["nand_met2"] = pd.region("met2").bbox()
        if role != "sync":
            band = pd.region("met1") & kdb.Region(kdb.Box(metas[role]["x_left"], 0, metas[role]["x_right"],
                                                          metas[role]["tap_n"][1] + 200))
            metas[role]["rail_n"] = (band.bbox().bottom, band.bbox().top)

    side = draw_side(noc, ly, cells, metas, boxes)

    # Left column: VDD and VSS spines, the input inverter, the synchroniser with ENS on the axis
    sync = metas["sync"]
    srow = sync["row"]
    inv = metas["inv_in"]
    x_left = 0
    x_vdd = x_left + SPINE_W // 2
    x_vss = x_left + SPINE_W + SPINE_GAP + SPINE_W // 2
    x_inv = x_left + 2 * SPINE_W + SPINE_GAP + COLUMN_GAP - boxes["inv_in"].left
    y_sync = -srow.tracks["Q"]
    y_clkb = srow.tracks["CLK"] + y_sync
    y_en = srow.tracks["CLRB"] + y_sync
    y_inv_via = inv["ypb"] + INV_VIA_RISE
    y_inv = y_clkb - (y_inv_via - 200)
    x_sync = x_inv + boxes["inv_in"].right + COLUMN_GAP - boxes["sync"].left
    place(d, cells["inv_in"], x_inv, y_inv)
    place(d, cells["sync"], x_sync, y_sync)
    x_sync_end = x_sync + sync["x1"]

    # Sides: B above the channel, A its mirror image below
    x_side = x_sync_end + CORRIDOR - boxes["nand"].left
    y_side = CHANNEL + 300 - side.box.bottom
    y_side += -y_side % tech.GRID
    place(d, side.cell, x_side, y_side)
    place(d, side.cell, x_side, -y_side, mirror=True)

    def at(point, mirror):
        x, y = point
        return x_side + x, (-y_side - y) if mirror else (y_side + y)

    # Channel tracks
    ens, clkb, fb_a2, fb_b, fb_b2, clkin, fb_a = 0, PITCH, PITCH, 2 * PITCH, -PITCH, -2 * PITCH, -2 * PITCH
    x_a, _ = at(side.pads["A"], False)
    x_b, _ = at(side.pads["B"], False)
    x_c, _ = at(side.pads["C"], False)
    x_fb, _ = at(side.fb, False)
    x_cross_a, x_cross_b = x_side + CROSS_A, x_side + CROSS_B
    x_clkin = x_sync_end + CLKIN_DROP
    track(d, x_sync_end, x_a, ens)
    track(d, x_sync_end, x_b, clkb)
    track(d, x_c, x_cross_a, fb_a2)
    track(d, x_cross_b, x_fb, fb_b)
    track(d, x_c, x_cross_b, fb_b2)
    track(d, x_clkin, x_b, clkin)
    track(d, x_cross_a, x_fb, fb_a)

    # Drops from the NAND inputs of both sides and from each side's feedback
    for mirror, y_c, y_b_track, y_fb_track in ((False, fb_a2, clkb, fb_b), (True, fb_b2, clkin, fb_a)):
        for name, y_track in (("A", ens), ("B", y_b_track), ("C", y_c)):
            x, y = at(side.pads[name], mirror)
            drop(d, x, y, y_track)
            via2_at(d, x, y_track)
        x, y = at(side.fb, mirror)
        drop(d, x, y, y_fb_track)
        via2_at(d, x, y_fb_track)

    # Feedback crossings of the channel
    drop(d, x_cross_a, fb_a, fb_a2)
    via2_at(d, x_cross_a, fb_a)
    via2_at(d, x_cross_a, fb_a2)
    drop(d, x_cross_b, fb_b, fb_b2)
    via2_at(d, x_cross_b, fb_b)
    via2_at(d, x_cross_b, fb_b2)

    # CLKIN: the pin line under the left column, the inverter's input and the riser to its track
    column_bottom = min(y_inv + boxes["inv_in"].bottom, y_sync + boxes["sync"].bottom)
    y_clkin = column_bottom - CLKIN_CLEAR - TRACK_W // 2
    y_clkin -= y_clkin % tech.GRID
    track(d, x_left, x_clkin, y_clkin)
    drop(d, x_clkin, y_clkin, clkin)
    via2_at(d, x_clkin, y_clkin)
    via2_at(d, x_clkin, clkin)
    x_inv_a, y_inv_a = x_inv + inv["pads"]["A"][0], y_inv + inv["pads"]["A"][1]
    pad_via(d, x_inv_a, y_inv_a)
    drop(d, x_inv_a, y_inv_a, y_clkin)
    via2_at(d, x_inv_a, y_clkin)

    # CLKINB: the inverter's output to the synchroniser's clock track
    x_inv_y = x_inv + inv["out_x"]
    via.via1_pad(d, x_inv_y, y_inv + y_inv_via)
    drop(d, x_inv_y, y_inv + y_inv_via, y_clkb)
    via2_at(d, x_inv_y, y_clkb)
    track(d, x_inv_y, x_sync + srow.segs["CLK"][0] + TRACK_W // 2, y_clkb)

    # EN: the synchroniser's clear track out to the left edge
    track(d, x_left + TRACK_W // 2, x_sync + srow.segs["CLRB"][0] + TRACK_W // 2, y_en)

    # Supplies of the left column
    rails = []
    for role, x0, dx, dy in (("inv_in", inv["x_left"], x_inv, y_inv), ("sync", sync["x0"], x_sync, y_sync)):
        bands = srow.bands if role == "sync" else None
        y_n = dy + (sum(bands["met1_n"]) // 2 if bands else sum(inv["tap_n"]) // 2)
        y_p = dy + (sum(bands["met1_p"]) // 2 if bands else sum(inv["tap_p"]) // 2)
        rails.append((y_n, y_p))
        if role == "inv_in":
            d.rect("met1", x_vss - SPINE_W // 2, y_n - 240, dx + x0 + 100, y_n + 240)
            d.rect("met1", x_vdd - SPINE_W // 2, y_p - 240, dx + x0 + 100, y_p + 240)
            stack(d, x_vss, y_n, "met4")
            stack(d, x_vdd, y_p, "met4")
            continue

        # Tie the synchroniser's rails in the gap left of it and run met4 over the inverter to the spines
        x_tie = dx + x0 - SYNC_TIE
        for x_spine, y in ((x_vss, y_n), (x_vdd, y_p)):
            d.rect("met1", x_tie - STACK_PAD // 2, y - 240, dx + x0 + 100, y + 240)
            stack(d, x_tie, y, "met4", cuts=1)
            d.rect("met4", x_spine, y - STACK_PAD // 2, x_tie + STACK_PAD // 2, y + STACK_PAD // 2)

    # VDD: the spine and a strap to each side's top strap
    top = y_side + side.vdd.top
    d.rect("met4", x_vdd - SPINE_W // 2, -top, x_vdd + SPINE_W // 2, top)
    for mirror in (False, True):
        y0, y1 = y_side + side.vdd.bottom, y_side + side.vdd.top
        if mirror:
            y0, y1 = -y1, -y0
        d.rect("met4", x_vdd - SPINE_W // 2, y0, x_side + side.vdd.left + SPINE_W, y1)

    # VSS: the spine, the bus on the axis and ties to each side's strap
    low = min(y for y, _ in rails) - STACK_PAD
    d.rect("met4", x_vss - SPINE_W // 2, low, x_vss + SPINE_W // 2, SPINE_W // 2)
    x_end = x_side + side.out[0]
    d.rect("met4", x_vss - SPINE_W // 2, -SPINE_W // 2, x_end, SPINE_W // 2)
    span = side.vss.width()
    for j in range(CONNECTORS):
        x = _snap(x_side + side.vss.left + (2 * j + 1) * span // (2 * CONNECTORS))
        d.rect("met4", x - SPINE_W // 2, -(y_side + side.vss.top), x + SPINE_W // 2, y_side + side.vss.top)

    # Pins on metal in the top cell
    x_out, y0, y1 = side.out
    d.label("met2_label", "CLKB", x_side + x_out - 200, y_side + (y0 + y1) // 2)
    d.label("met2_label", "CLK", x_side + x_out - 200, -y_side - (y0 + y1) // 2)
    d.label("met3_label", "CLKIN", x_left + 300, y_clkin)
    d.label("met3_label", "EN", x_left + 300, y_en)
    d.label("met4_label", "VDD", x_vdd, 0)
    d.label("met4_label", "VSS", _snap((x_vss + x_end) // 2), 0)
    d.meta = {"side": side, "y_side": y_side, "x_side": x_side, "at": at}
    return ly, d
