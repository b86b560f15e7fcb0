"""Flop and synchroniser cells"""

from __future__ import annotations

import pytest

from conftest import refused, run_natep, tree
from natep.circuit import Instance
from natep.layout.draw import copy_cell, new_layout
from natep.prim.flop import GATES, Flop, Sync2
from natep.prim import row as rows

FLOP = dict(wn=0.84, wp=0.84, l=0.15)

# (parameter, value just past the limit, the limit itself)
LIMITS = [
    ("wn", 0.41, 0.42), ("wp", 0.415, 0.42), ("l", 0.14, 0.15),
    ("wn", 0.845, 0.85),        # off the 10 nm step, so 1.5 wn leaves the grid
    ("l", 0.155, 0.16),
    ("wn", 66.67, 66.66),       # the NAND3 at 1.5 wn stays under the largest width
]


@pytest.mark.parametrize("make", [Flop, Sync2], ids=["flop", "sync2"])
@pytest.mark.parametrize("key,bad,limit", LIMITS, ids=[f"{k}={b}" for k, b, _ in LIMITS])
def test_limit(make, key, bad, limit):
    print(f"{make.__name__}: {key} = {bad} refused, {limit} accepted")
    assert key in refused(make, **{**FLOP, key: bad})
    cell = make(**{**FLOP, key: limit})
    assert cell.params()[key] == limit


@pytest.mark.parametrize("make", [Flop, Sync2], ids=["flop", "sync2"])
def test_unknown_kit_refused(make):
    assert "nokit" in refused(make, **FLOP, tech="nokit")


BAD_CLI = {
    "flop wn under the least width": ["prim", "flop", "--wn", "0.41"],
    "flop kit nokit": ["prim", "flop", "--kit", "nokit"],
    "sync2 wp under the least width": ["prim", "sync2", "--wp", "0.415"],
    "sync2 kit nokit": ["prim", "sync2", "--kit", "nokit"],
    "flop wn not a number": ["prim", "flop", "--wn", "wide"],
}


@pytest.mark.parametrize("name", list(BAD_CLI))
def test_cli_refuses(name, tmp_path):
    r = run_natep(BAD_CLI[name] + ["-o", str(tmp_path / "out")], cwd=tmp_path)
    print(f"{name}: {r.stderr.strip()}")
    assert r.returncode == 2
    assert len(r.stderr.splitlines()) == 1, r.stderr
    assert r.stdout == ""
    assert tree(tmp_path) == [], "something was written"


@pytest.mark.parametrize("kind", ["flop", "sync2"])
def test_cli_default_is_the_makefile_cell(kind, cells, tmp_path):
    sized, bare = tmp_path / "sized", tmp_path / "bare"
    assert run_natep(["prim", *cells[kind], "--name", kind, "-o", str(sized)], cwd=tmp_path).returncode == 0
    r = run_natep(["prim", kind, "-o", str(bare)], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    for ext in (".gds", ".spice", ".json"):
        assert (bare / f"{kind}{ext}").read_bytes() == (sized / f"{kind}{ext}").read_bytes(), ext


# circuit
def test_clear_reaches_one_gate_of_every_latch():
    # Latches: (n1, n2) sets Q, (n3, n4) resets it, (Q, QB) holds it
    driven = {out for _, ins, out in GATES if "CLRB" in ins}
    print(f"gates with CLRB drive {sorted(driven)}")
    for latch in (("n1", "n2"), ("n3", "n4"), ("Q", "QB")):
        assert driven & set(latch), f"the clear forces no node of latch {latch}"


def test_gates_are_repeated_instances():
    s = Flop().circuit()
    assert not s.devices
    assert [i.name for i in s.instances] == [g for g, _, _ in GATES]
    assert all(isinstance(i, Instance) for i in s.instances)
    spice = Flop().spice()
    for line in spice.splitlines():
        if line.startswith("XG"):
            assert " m=" not in line, line


def test_sync2_ties_the_first_d_high_and_shares_the_clear():
    s = Sync2().circuit()
    f1, f2 = s.instances
    assert f1.conns["D"] == "VDD"
    assert f1.conns["Q"] == f2.conns["D"]
    assert f1.conns["CLRB"] == f2.conns["CLRB"] == "EN"
    assert f2.conns["Q"] == "ENS"
    assert f1.conns["CLK"] == f2.conns["CLK"] == "CLK"


def test_inner_names_follow_the_cell_name():
    text = Sync2(name="sy").spice()
    assert ".subckt sy_flop " in text and ".subckt sy_flop_nand3 " in text
    assert ".subckt flop " not in text


# layout
def _labels(ly, cell):
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text_string, []).append((info.layer, info.datatype))
    return out


@pytest.mark.parametrize("make,ports", [(Flop, Flop.ports), (Sync2, Sync2.ports)], ids=["flop", "sync2"])
def test_ports_labelled_once_in_the_top_cell_only(make, ports):
    ly, d = make().layout()
    top = d.cell
    labels = _labels(ly, top)
    print(f"{make.__name__} labels: {labels}")
    assert sorted(labels) == sorted(ports)
    assert all(len(v) == 1 for v in labels.values())
    for ci in top.each_child_cell():
        assert not _labels(ly, ly.cell(ci)), f"subcell {ly.cell(ci).name} carries labels"


def test_rows_share_one_height():
    ly, d = Flop().layout()
    tops = set()
    for inst in d.cell.each_inst():
        tops.add(inst.cell.bbox().top)
    print(f"gate tops: {tops}")
    assert len(tops) == 1


def test_no_track_left_fails():
    r = rows.Row(x0=0, x1=1000, t1=300)
    r.pins = [rows.Pin(f"n{i}", 100 + i, 300, True, "pad") for i in range(20)]
    with pytest.raises(ValueError, match="no met3 track"):
        rows.assign_tracks(r, {})


def test_pad_never_drops_up():
    r = rows.Row(x0=0, x1=4000, t1=2800)
    r.pins = [rows.Pin("a", 500, 2800, True, "pad"), rows.Pin("a", 2500, 3300, True, "pad")]
    rows.assign_tracks(r, {})
    print(f"track of a: {r.tracks['a']}")
    assert r.tracks["a"] <= 2800 - rows.CUT_CLEAR


def test_gates_of_unequal_rows_refused():
    f = Flop()
    ly3, d3 = f.gate(3).layout(labels=False)
    ly2, d2 = f.gate(2).layout(labels=False)
    ly, d = new_layout("t", f.tech)
    layouts = {3: (copy_cell(ly, ly3, "g3"), d3), 2: (copy_cell(ly, ly2, "g2"), d2)}
    with pytest.raises(ValueError, match="share"):
        rows.place_gates(d, GATES, layouts)
