"""Vertical PNP: one unit and the 1:8 array."""

from __future__ import annotations

import json

import klayout.db as kdb
import pytest

from natep import netlist
from natep.layout import pnp as pnpl
from natep.prim.cell import ParamError
from natep.prim.pnp import Pnp
from natep.tech import sky130
from conftest import run_natep

MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# Emitter area window of Magic's pnp_05v5_W3p40L3p40 device line, um^2
AREA_WINDOW = (11.55, 11.57)


def region(ly: kdb.Layout, name: str) -> kdb.Region:
    index = ly.find_layer(*sky130.LAYERS[name])
    assert index is not None, f"no {name} layer drawn"
    return kdb.Region(ly.top_cell().begin_shapes_rec(index)).merged()


def labels(ly: kdb.Layout) -> dict[str, kdb.Point]:
    index = ly.find_layer(*sky130.LAYERS["met1_label"])
    found = {}
    for shape in ly.top_cell().shapes(index).each():
        found[shape.text.string] = shape.text.trans.disp.to_p()
    return found


# Ratios next to each drawn one, and garbled values
@pytest.mark.parametrize("ratio", ["0", "2", "7", "9", "-1", "x", "8.0"])
def test_cli_refuses_ratio_in_one_line(tmp_path, ratio):
    print(f"natep prim pnp --ratio {ratio}")
    out = tmp_path / "out"
    done = run_natep(["prim", "pnp", f"--ratio={ratio}", "-o", str(out)], cwd=tmp_path)
    assert done.returncode == 2, done.stdout + done.stderr
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert "ratio" in done.stderr
    assert done.stdout == ""
    assert not out.exists()


def test_cli_refuses_unknown_kit(tmp_path):
    print("natep prim pnp --kit nokit")
    out = tmp_path / "out"
    done = run_natep(["prim", "pnp", "--kit", "nokit", "-o", str(out)], cwd=tmp_path)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and "nokit" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("ratio, words", [
    (3, "ratio = 3 is not drawn"),
    (9, "ratio = 9 is outside"),
    (0, "ratio = 0 is outside"),
    (1.5, "ratio must be a whole number"),
    (True, "ratio must be a whole number"),
    ("8", "ratio must be a whole number"),
])
def test_cell_refuses_ratio(ratio, words):
    print(f"Pnp(ratio={ratio!r})")
    with pytest.raises(ParamError, match=words):
        Pnp(ratio=ratio)


@pytest.mark.parametrize("ratio", [1, 8])
def test_same_parameters_give_same_bytes(tmp_path, ratio):
    print(f"building ratio {ratio} twice")
    runs = []
    for k in (1, 2):
        out = tmp_path / f"run{k}"
        done = run_natep(["prim", "pnp", "--ratio", str(ratio), "--name", "q", "--netlister", "plain",
                          "-o", str(out)], cwd=tmp_path)
        assert done.returncode == 0, done.stderr
        runs.append(out)
    for ext in (".gds", ".spice", ".json"):
        first, second = ((run / f"q{ext}").read_bytes() for run in runs)
        assert first == second, f"q{ext} differs between two builds"


def test_single_unit_circuit_and_layout(tmp_path):
    print("checking the single unit")
    cell = Pnp(ratio=1, name="pnp")
    s = cell.circuit()
    assert s.ports == ["C", "B", "E"]
    assert [(d.name, d.kind, d.terminals, d.params) for d in s.devices] == [
        ("Q1", "pnp", {"c": "C", "b": "B", "e": "E"}, {"m": 1})]

    ly, _ = cell.layout()
    check_layout(ly, emitters=1, ports=["C", "B", "E"])


def test_array_circuit_and_layout():
    print("checking the 1:8 array")
    cell = Pnp(ratio=8, name="pnp_r8")
    s = cell.circuit()
    assert s.ports == ["E1", "E8", "B", "C"]
    assert [(d.name, d.terminals, d.params) for d in s.devices] == [
        ("Q1", {"c": "C", "b": "B", "e": "E1"}, {"m": 1}),
        ("Q8", {"c": "C", "b": "B", "e": "E8"}, {"m": 8}),
    ]

    ly, _ = cell.layout()
    emitters = check_layout(ly, emitters=9, ports=["E1", "E8", "B", "C"])

    # Q1 in the middle, Q8 around it on a square pitch
    pitch = pnpl.Geometry(sky130).pitch
    centres = sorted((box.center().x, box.center().y) for box in emitters)
    assert centres == sorted((i * pitch, j * pitch) for i in (-1, 0, 1) for j in (-1, 0, 1))
    points = labels(ly)
    assert points["E1"] == kdb.Point(0, 0)
    assert points["E8"] != kdb.Point(0, 0)


def check_layout(ly: kdb.Layout, emitters: int, ports: list[str]) -> list[kdb.Box]:
    """Check the emitters, wells, marker and labels of a drawn cell, and return the emitter boxes."""
    diff = region(ly, "diff")
    nwell = region(ly, "nwell")
    marker = region(ly, "pnp")
    tap = region(ly, "tap")
    boxes = [poly.bbox() for poly in diff.each()]

    # Every emitter a 3.40 um square whose area is inside Magic's window
    assert len(boxes) == emitters
    for box in boxes:
        assert box.width() == box.height() == pnpl.EMITTER
        area = box.width() * box.height() * sky130.DBU_UM ** 2
        assert AREA_WINDOW[0] < area < AREA_WINDOW[1]

    # One marked n-well under each emitter, kept nwell.2a apart
    wells = list(nwell.each())
    assert len(wells) == emitters
    assert (nwell - marker).is_empty()
    for box in boxes:
        assert (kdb.Region(box) - nwell).is_empty()
    assert nwell.space_check(sky130.RULES["nwell.2a"]).is_empty()

    # N+ base tap in each well, p+ collector tap outside every well
    nsdm = region(ly, "nsdm")
    psdm = region(ly, "psdm")
    base = tap & nsdm
    collector = tap & psdm
    assert (base - nwell).is_empty()
    assert (collector & nwell).is_empty()
    assert len(list(collector.each())) == 1
    assert len(list(base.each())) == emitters

    # Each port labelled once on met1
    points = labels(ly)
    assert sorted(points) == sorted(ports)
    met1 = region(ly, "met1")
    for net, point in points.items():
        assert met1.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() >= 1, net
    return boxes


def test_json_record(tmp_path):
    print("writing the array's files")
    Pnp(ratio=8, name="q8").write(str(tmp_path))
    record = json.loads((tmp_path / "q8.json").read_text())
    assert record["params"] == {"ratio": 8}
    assert record["ports"] == ["E1", "E8", "B", "C"]
    assert [b["net"] for b in record["bodies"]] == ["C"]
    assert record["bodies"][0]["kind"] == "p+"


@pytest.mark.parametrize("mode", ["plain", "hdl21"])
@pytest.mark.parametrize("ratio", [1, 8])
def test_netlisters_name_the_model(mode, ratio):
    print(f"netlisting ratio {ratio} with {mode}")
    chosen = netlist.choose(mode)
    text = Pnp(ratio=ratio, name="q").spice(chosen)
    lines = [" ".join(line.split()) for line in text.replace("\n+", " ").splitlines()]
    devices = [line for line in lines if line.lower().startswith("xq")]
    assert len(devices) == (1 if ratio == 1 else 2), text
    for line in devices:
        words = line.split()
        assert words[4] == MODEL, line
        assert words[1:4] == ["C", "B", {"xq1": "E" if ratio == 1 else "E1", "xq8": "E8"}[words[0].lower()]]
    m = [word for line in devices for word in line.split() if word.startswith("m=")]
    assert [w.replace("'", "") for w in m] == (["m=1"] if ratio == 1 else ["m=1", "m=8"])
