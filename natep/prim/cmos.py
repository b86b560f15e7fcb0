"""Static CMOS cell drawing."""

from __future__ import annotations

from dataclasses import dataclass

from natep.layout import mos as mosl
from natep.layout import via
from natep.layout.draw import new_layout
from natep.layout.mos import DIFF_TO_TAP, EDGE, PAD_M1, STRAP_W
from natep.layout.mos import POLY_BAR_H as POLY_PAD_H
from natep.layout.tap import TAP_H, TAP_Y0, rail_box, tap_rail


@dataclass
class GateSpec:
    """The fingers and strip nets of a cell with one NMOS and one PMOS row."""

    name: str
    wn: int
    wp: int
    l: int
    nf: int
    n_nets: list          # NMOS strip nets, None where uncontacted
    p_nets: list          # PMOS strip nets
    inputs: list          # input net of each finger
    out: str = "Y"
    shared_input: bool = False
    t1_min: int = 0         # least y of the lower input track, to line cells up in a row
    labels: bool = True


def draw(spec: GateSpec, tech):
    """Draw the NMOS row over its VSS tap and the PMOS row under its VDD tap, in one n-well."""
    r = tech.RULES
    ly, d = new_layout(spec.name, tech)
    n = mosl.layout_core("nfet", spec.wn, spec.l, spec.nf, 0, 0)
    x_right = n.x1

    # Vertical plan
    tap_n = (TAP_Y0, TAP_Y0 + TAP_H)
    yn0 = tap_n[1] + DIFF_TO_TAP
    ynt = yn0 + spec.wn
    if spec.shared_input:
        # Keep the poly licon licon.14 (190 nm) plus 125 nm from the n-diffusion,
        # counting half a licon to its centre.
        t_a = ynt + 400
        # Keep the poly licon licon.9 + psd.5a (235 nm) plus 80 nm from the
        # p-diffusion, counting half a licon to its centre.
        ypb = t_a + 400
        tracks = {}
    else:
        y_vn = ynt + 250                    # via pads on the NMOS drains
        t1 = max(y_vn + 480, spec.t1_min)   # half via pad (160), m1.2 (140), half pad (175), 5
        # Leave 150 nm between the 350 nm pads of the two tracks, which meets m1.2
        # and, because neighbouring pads are offset in x, li.3 diagonally.
        t2 = t1 + 500
        y_vp = t2 + 480
        ypb = y_vp + 250
        tracks = {i: (t1 if i % 2 == 0 else t2) for i in range(spec.nf)}
    ypt = ypb + spec.wp
    tap_p = (ypt + DIFF_TO_TAP, ypt + DIFF_TO_TAP + TAP_H)
    n.y0 = yn0
    p = mosl.layout_core("pfet", spec.wp, spec.l, spec.nf, 0, ypb)

    poly_lo = yn0 - r["poly.8"]
    poly_hi = ypt + r["poly.8"]
    n_cont = {i for i, net in enumerate(spec.n_nets) if net is not None}
    p_cont = {i for i, net in enumerate(spec.p_nets) if net is not None}
    # Run every finger through both rows, so that finger i is the same input in each.
    # The PMOS call draws the same poly boxes a second time, as exact duplicates.
    mosl.draw_core(d, n, n_cont, poly_lo, poly_hi)
    mosl.draw_core(d, p, p_cont, poly_lo, poly_hi)

    # Inputs
    pads = {}
    half = r["licon.1"] // 2
    if spec.shared_input:
        # Join all fingers with one poly bar and contact it once, left of the drain
        # strap of strip 1 by m1.2.
        x_pa = p.strip_x(1) - STRAP_W // 2 - r["m1.2"] - PAD_M1[0] // 2
        bar_x0 = x_pa - half - r["licon.8a"]
        d.rect("poly", bar_x0, t_a - POLY_PAD_H // 2, n.fingers[-1][1], t_a + POLY_PAD_H // 2)
        via.poly_contact(d, x_pa, t_a)
        pads[spec.inputs[0]] = (x_pa, t_a)
        npc_boxes = [(x_pa, t_a)]
    else:
        # Contact each finger on the lower and upper track in turn, so that
        # neighbouring pads keep poly.2 and npc.2.
        npc_boxes = []
        for i in range(spec.nf):
            xc, yc = n.finger_x(i), tracks[i]
            pw = max(r["licon.1"] + 2 * r["licon.8"], spec.l)
            d.rect_c("poly", xc, yc, pw, POLY_PAD_H)
            via.poly_contact(d, xc, yc)
            pads[spec.inputs[i]] = (xc, yc)
            npc_boxes.append((xc, yc))
    # Cover every poly licon with one npc box, licon.15 around each, because
    # separate boxes closer than npc.2 (270 nm) would break it.
    e = half + r["licon.15"]
    xs = [b[0] for b in npc_boxes]
    ys = [b[1] for b in npc_boxes]
    d.rect("npc", min(xs) - e, min(ys) - e, max(xs) + e, max(ys) + e)

    # Widen the cell to the left for the input pads
    x_left = min(-EDGE, min(x for x, _ in pads.values()) - PAD_M1[0] // 2 - 60)
    x_left -= (x_left % tech.GRID)
    x_rt = x_right + EDGE

    # Taps, rails, implants and well
    tap_li_n = tap_rail(d, x_left, x_rt, tap_n[0])
    tap_li_p = tap_rail(d, x_left, x_rt, tap_p[0])
    imp = r["nsd.5a"]
    mid_n = (tap_n[1] + yn0) // 2
    mid_n -= mid_n % tech.GRID
    mid_p = (ypt + tap_p[0]) // 2
    mid_p -= mid_p % tech.GRID
    d.rect("psdm", x_left - imp, tap_n[0] - imp, x_rt + imp, mid_n)
    d.rect("nsdm", x_left - imp, mid_n, x_rt + imp, ynt + 150)
    d.rect("psdm", x_left - imp, ypb - 150, x_rt + imp, mid_p)
    d.rect("nsdm", x_left - imp, mid_p, x_rt + imp, tap_p[1] + imp)
    nw = r["difftap.10"]
    d.rect("nwell", x_left - nw, ypb - 300, x_rt + nw, tap_p[1] + nw)

    # Sources to the taps on li
    for i, net in enumerate(spec.n_nets):
        if net == "VSS":
            xc = n.strip_x(i)
            d.rect("li", xc - half, tap_li_n[0], xc + half, n.li[i][1])
    for i, net in enumerate(spec.p_nets):
        if net == "VDD":
            xc = p.strip_x(i)
            d.rect("li", xc - half, p.li[i][0], xc + half, tap_li_p[1])

    # Output
    n_out = [i for i, net in enumerate(spec.n_nets) if net == spec.out]
    p_out = [i for i, net in enumerate(spec.p_nets) if net == spec.out]
    sw = STRAP_W // 2
    if spec.shared_input:
        if n_out != p_out:
            raise ValueError("a shared-input cell needs its drains at the same columns")
        # Join the drains of both rows with straight met1 straps, and the straps with a bar.
        for i in n_out:
            xc = n.strip_x(i)
            lo = _mcons(d, xc, n.li[i])[0] - half - r["m1.5"]
            hi = _mcons(d, xc, p.li[i])[-1] + half + r["m1.5"]
            d.rect("met1", xc - sw, lo, xc + sw, hi)
        xa, xb = n.strip_x(n_out[0]), n.strip_x(n_out[-1])
        if xb > xa:
            d.rect("met1", xa - sw, t_a - PAD_M1[1] // 2, xb + sw, t_a + PAD_M1[1] // 2)
        y_label = (xa, t_a)
        out_layer = "met1"
    else:
        # End each drain strap in a via1 pad and join the pads on met2, because
        # the output drains sit at different columns in the two rows.
        for i in n_out:
            xc = n.strip_x(i)
            lo = _mcons(d, xc, n.li[i])[0] - half - r["m1.5"]
            d.rect("met1", xc - sw, lo, xc + sw, y_vn)
            via.via1_pad(d, xc, y_vn)
        for i in p_out:
            xc = p.strip_x(i)
            hi = _mcons(d, xc, p.li[i])[-1] + half + r["m1.5"]
            d.rect("met1", xc - sw, y_vp, xc + sw, hi)
            via.via1_pad(d, xc, y_vp)
        x_link = n.strip_x(n_out[0])
        xs_n = [n.strip_x(i) for i in n_out]
        xs_p = [p.strip_x(i) for i in p_out] + [x_link]
        if len(xs_n) > 1:
            d.rect("met2", min(xs_n) - sw, y_vn - sw, max(xs_n) + sw, y_vn + sw)
        d.rect("met2", min(xs_p) - sw, y_vp - sw, max(xs_p) + sw, y_vp + sw)
        d.rect("met2", x_link - sw, y_vn, x_link + sw, y_vp)
        y_label = (x_link, (y_vn + y_vp) // 2 // tech.GRID * tech.GRID)
        out_layer = "met2"

    # Keep the places that a row of cells routes to
    d.meta = {
        "x_left": x_left, "x_right": x_rt, "tap_n": tap_n, "tap_p": tap_p, "pads": pads,
        "out_x": y_label[0], "out_y": (y_vn, y_vp) if not spec.shared_input else None,
        "ypb": ypb, "mid_n": mid_n, "mid_p": mid_p, "out_xs": [n.strip_x(i) for i in n_out],
        "ties": {"VSS": (rail_box(x_left, x_rt, tap_n[0]), "bottom"), "VDD": (rail_box(x_left, x_rt, tap_p[0]), "top")},
    }

    # Pin labels on metal
    if spec.labels:
        d.label(tech.LABEL_OF[out_layer], spec.out, *y_label)
        for net, (x, y) in pads.items():
            d.label("met1_label", net, x, y)
        d.label("met1_label", "VSS", (x_left + x_rt) // 2 // 5 * 5, sum(tap_n) // 2)
        d.label("met1_label", "VDD", (x_left + x_rt) // 2 // 5 * 5, sum(tap_p) // 2)
    return ly, d


def _mcons(d, xc, span):
    ys = via.mcon_column(d, xc, span[0], span[1])
    if not ys:
        raise ValueError("li strip too short for an mcon")
    return ys
