"""Precision resistor cells: res and rpair."""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from natep import netlist
from natep.layout import res as resl
from natep.prim.cell import ParamError
from natep.prim.res import Res, ResPair, pair_order
from natep.tech import sky130 as t

ROOT = Path(__file__).resolve().parents[1]

RES = ["res", "--w", "1.41", "--l", "20", "--segments", "4"]
RPAIR = ["rpair", "--w", "1.41", "--l", "5", "--ratio", "4", "--dummies", "2"]


def natep(*args):
    return subprocess.run([sys.executable, "-m", "natep.cli", *args], capture_output=True, text=True, cwd=ROOT)


# CLI refusals, each just past a limit
@pytest.mark.parametrize("args, words", [
    (["res", "--w", "0.5", "--l", "10"], "not a width of res_xhigh_po"),
    (["res", "--w", "0.34", "--l", "10"], "not a width of res_xhigh_po"),
    (["res", "--w", "0.36", "--l", "10"], "not a width of res_xhigh_po"),
    (["rpair", "--w", "1.4", "--l", "5", "--ratio", "2"], "not a width of res_xhigh_po"),
    (["res", "--w", "0.35", "--l", "0.495"], "under the least body length"),
    (["res", "--w", "0.35", "--l", "1.98", "--segments", "4"], "under the least body length"),
    (["rpair", "--w", "0.35", "--l", "0.495", "--ratio", "2"], "under the least body length"),
    (["res", "--w", "0.35", "--l", "10", "--segments", "3"], "does not split into 3 equal segments"),
    (["res", "--w", "0.35", "--l", "10.002"], "not a multiple of 5 nm"),
    (["res", "--w", "0.35", "--l", "1000.005"], "outside"),
    (["res", "--w", "0.35", "--l", "10", "--segments", "0"], "segments = 0 is outside"),
    (["res", "--w", "0.35", "--l", "17", "--segments", "17"], "segments = 17 is outside"),
    (["rpair", "--w", "0.35", "--l", "5", "--ratio", "0"], "ratio = 0 is outside"),
    (["rpair", "--w", "0.35", "--l", "5", "--ratio", "9"], "ratio = 9 is outside"),
    (["rpair", "--w", "0.35", "--l", "5", "--ratio", "2", "--dummies", "6"], "dummies = 6 is outside"),
    (["rpair", "--w", "0.35", "--l", "5", "--ratio", "2", "--dummies", "-2"], "dummies = -2 is outside"),
    (["rpair", "--w", "0.35", "--l", "5", "--ratio", "2", "--dummies", "1"], "dummies = 1 must be even"),
    (["res", "--w", "wide", "--l", "10"], "invalid float value"),
    (["rpair", "--w", "0.35", "--l", "5"], "required: --ratio"),
])
def test_cli_refuses_in_one_line(tmp_path, args, words):
    out = tmp_path / "cell"
    print("natep prim", " ".join(args))
    done = natep("prim", *args, "-o", str(out))
    assert done.returncode == 2, done.stderr
    assert done.stderr.count("\n") == 1 and words in done.stderr, done.stderr
    assert not out.exists()


# Values at each limit are drawn
@pytest.mark.parametrize("make", [
    lambda: Res(0.35, 0.5),
    lambda: Res(5.73, 8, segments=16),
    lambda: ResPair(0.35, 0.5, ratio=8, dummies=4),
    lambda: ResPair(0.69, 0.5, ratio=1, dummies=0),
])
def test_limits_are_drawn(make):
    cell = make()
    print("drawing", cell.params())
    cell.layout()


def test_garbled_sizes_refused():
    print("refusing garbled sizes")
    for bad in (None, "x", [0.35]):
        with pytest.raises(ParamError, match="w must be a number"):
            Res(bad, 10)
    with pytest.raises(ParamError, match="segments must be a whole number"):
        Res(0.35, 10, segments=2.5)
    with pytest.raises(ParamError, match="l must be a number"):
        ResPair(0.35, "long", ratio=2)


def test_same_parameters_same_gds(tmp_path):
    for args in (RES, RPAIR):
        print("building twice:", " ".join(args))
        data = []
        for run in ("a", "b"):
            done = natep("prim", *args, "--name", "twice", "--netlister", "plain", "-o", str(tmp_path / run))
            assert done.returncode == 0, done.stderr
            data.append((tmp_path / run / "twice.gds").read_bytes())
        assert data[0] == data[1]


@pytest.mark.parametrize("w, l, segments", [(0.35, 10, 1), (1.41, 20, 4), (0.69, 7.5, 3), (2.85, 16, 16)])
def test_res_devices_follow_parameters(w, l, segments):
    print(f"res w={w} l={l} segments={segments}")
    s = Res(w, l, segments=segments).circuit()
    assert len(s.devices) == segments
    chain = ["R0"] + [f"N{i}" for i in range(1, segments)] + ["R1"]
    for i, dev in enumerate(s.devices):
        assert dev.kind == "res" and dev.params["w"] == w and dev.params["m"] == 1
        assert dev.params["l"] == pytest.approx(l / segments, abs=1e-9)
        assert (dev.terminals["r0"], dev.terminals["r1"], dev.terminals["b"]) == (chain[i], chain[i + 1], "B")


@pytest.mark.parametrize("ratio, dummies", [(1, 0), (2, 2), (4, 2), (3, 4), (8, 4)])
def test_rpair_devices_follow_parameters(ratio, dummies):
    print(f"rpair ratio={ratio} dummies={dummies}")
    cell = ResPair(1.41, 5, ratio=ratio, dummies=dummies)
    s = cell.circuit()
    assert len(s.devices) == 1 + ratio + dummies
    assert all(dev.params["l"] == 5 and dev.params["w"] == 1.41 for dev in s.devices)
    names = [dev.name for dev in s.devices]
    assert names == ["RA1"] + [f"RB{i + 1}" for i in range(ratio)] + [f"RD{i + 1}" for i in range(dummies)]
    dummy_nets = {n for dev in s.devices if dev.name.startswith("RD") for n in dev.nets()}
    assert dummy_nets <= {"B"}
    assert cell.row().count("D") == dummies and cell.row().count("B") == ratio


def test_pair_order():
    print("common-centroid order of the pair")
    assert pair_order(4) == list("BBABB")
    assert pair_order(2) == list("BAB")
    assert pair_order(1) == list("AB")
    assert pair_order(3) == list("BABB")
    for k in (2, 4, 6, 8):
        order = pair_order(k)
        assert order == order[::-1]


@pytest.mark.parametrize("mode", ["plain", "hdl21"])
def test_netlisters_name_the_model(mode):
    chosen = netlist.choose(mode)
    print("netlister", chosen.label)
    for cell, model, count in ((Res(0.35, 10), "sky130_fd_pr__res_xhigh_po_0p35", 1),
                               (Res(1.41, 20, segments=4), "sky130_fd_pr__res_xhigh_po_1p41", 4),
                               (ResPair(0.69, 10, ratio=2, dummies=2), "sky130_fd_pr__res_xhigh_po_0p69", 5),
                               (ResPair(5.73, 1, ratio=1, dummies=0), "sky130_fd_pr__res_xhigh_po_5p73", 2)):
        text = cell.spice(chosen)
        lines = [line for line in text.replace("\n+", " ").split("\n") if re.match(r"\s*x", line, re.I)]
        assert len(lines) == count, text
        for line in lines:
            assert re.search(rf"\s{model}\s", line + " "), line
            assert re.search(r"\bl='?(10|5|1)'?(\s|$)", line), line


def _shapes(cell, layer):
    ly, d = cell.layout()
    return [s.box for s in d.cell.shapes(d.layer(layer)).each()], d


@pytest.mark.parametrize("w", t.RES_WIDTHS)
def test_body_and_slots_drawn_as_sized(w):
    print(f"poly_rs and slots at w={w}")
    cell = Res(w, 6, segments=2)
    bodies, d = _shapes(cell, "poly_rs")
    assert sorted((b.width(), b.height()) for b in bodies) == [(round(w * 1000), 3000)] * 2

    # rpm.1g to rpm.1k: licon slots in each head
    expected = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}[w]
    slot_w, slot_l = resl.slot_size(t.RULES)
    slots = [b for b in _shapes(cell, "licon")[0] if (b.width(), b.height()) == (slot_w, slot_l)]
    assert len(slots) == 2 * 2 * expected

    # Every slot abuts the body and none overlaps it
    body = kdb.Region(bodies)
    assert (kdb.Region(slots) & body).is_empty()
    assert all(kdb.Region(s.enlarged(0, 5)).interacting(body).count() == 1 for s in slots)


def test_ties_recorded():
    print("ties in the drawer's meta and the record")
    for cell in (Res(0.35, 10), ResPair(1.41, 5, ratio=4)):
        _, d = cell.layout()
        box, side = d.meta["ties"]["B"]
        assert side == "bottom" and box.height() > 0
        bodies = cell.record(drawer=d)["bodies"]
        assert bodies == [{"kind": "p+", "net": "B", "tie": {"box": [box.left, box.bottom, box.right, box.top],
                                                             "side": "bottom"}}]


def test_ring_clear_of_resistor():
    print("tap ring at poly.9 and psdm.1 from the resistor")
    cell = ResPair(0.35, 2, ratio=2)
    ly, d = cell.layout()
    tap = d.region("tap")
    poly = d.region("poly")
    assert poly.separation_check(tap, t.RULES["poly.9"]).is_empty()
    assert d.region("psdm").merged().space_check(t.RULES["psdm.1"]).is_empty()
    assert d.region("urpm").merged().width_check(t.RULES["urpm.1a"]).is_empty()


@pytest.mark.parametrize("dummies", [2, 4])
def test_dummies_tied_to_the_nearer_ring_side(dummies):
    print(f"dummy heads on B, dummies={dummies}")
    cell = ResPair(0.69, 2, ratio=2, dummies=dummies)
    _, d = cell.layout()
    met1 = d.region("met1").merged()
    tap = d.region("tap").bbox()
    pitch = 690 + t.RULES["poly.9"]
    head_y = resl.head_length(t.RULES) // 2
    row = cell.row()

    def net_at(x, y):
        found = [p for p in met1.each() if p.inside(kdb.Point(x, y))]
        assert len(found) == 1
        return found[0]

    left_side, right_side = net_at(tap.left + 205, head_y), net_at(tap.right - 205, head_y)
    assert left_side == right_side
    for i, unit in enumerate(row):
        reached = net_at(i * pitch + 345, head_y) == left_side
        # A strap to the farther side would cross, and short, the active units' heads
        assert reached == (unit == "D"), (i, unit)
