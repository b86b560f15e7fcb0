"""Pair rotated by 180 degrees"""

from __future__ import annotations

import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, natep_env, run_natep

SCRIPT = ROOT / "benches" / "prims" / "rotate_pair.py"
USER_PAIR = ["prim", "pair", "--w", "4", "--l", "0.5", "--m", "4", "--dummies", "2", "--ring"]


def rotate_cli(*args, cwd=ROOT):
    print(f"running rotate_pair.py {' '.join(map(str, args))}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=cwd, env=natep_env(),
                          capture_output=True, text=True, timeout=120)


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def regions(layout, top):
    found = {}
    for index in layout.layer_indexes():
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        found[(layout.get_info(index).layer, layout.get_info(index).datatype)] = region
    return found


def texts(layout, top):
    return sorted((t.string, t.x, t.y) for index in layout.layer_indexes()
                  for t in kdb.Texts(top.begin_shapes_rec(index)).each())


@pytest.fixture(scope="module")
def turned(tmp_path_factory):
    """Build the user's pair and turn it once and twice."""
    base = tmp_path_factory.mktemp("rotate")
    done = run_natep([*USER_PAIR, "-o", str(base / "pair")], cwd=base)
    assert done.returncode == 0, done.stderr
    once = rotate_cli(base / "pair", base / "once" / "pair")
    assert once.returncode == 0, once.stderr
    twice = rotate_cli(base / "once" / "pair", base / "twice" / "pair")
    assert twice.returncode == 0, twice.stderr
    return base


def test_same_areas_and_box(turned):
    layout, top = read(turned / "pair" / "pair.gds")
    turned_layout, turned_top = read(turned / "once" / "pair" / "pair.gds")
    assert turned_top.name == "pair"
    assert turned_top.bbox() == top.bbox()
    before, after = regions(layout, top), regions(turned_layout, turned_top)
    assert sorted(after) == sorted(before)
    for key, region in before.items():
        assert after[key].area() == region.area(), f"layer {key}"


def test_every_shape_and_label_turned(turned):
    layout, top = read(turned / "pair" / "pair.gds")
    turned_layout, turned_top = read(turned / "once" / "pair" / "pair.gds")
    box = top.bbox()
    turn = kdb.Trans(kdb.Trans.R180, kdb.Vector(box.left + box.right, box.bottom + box.top))
    after = regions(turned_layout, turned_top)
    moved = 0
    for key, region in regions(layout, top).items():
        assert (region.transformed(turn) ^ after[key]).is_empty(), f"layer {key}"
        moved += not (region ^ after[key]).is_empty()
    # The pair is symmetric left to right only, so a turn moves its buses
    assert moved > 0
    expected = sorted((name, box.left + box.right - x, box.bottom + box.top - y) for name, x, y in texts(layout, top))
    assert texts(turned_layout, turned_top) == expected


def test_asymmetric_cell(tmp_path):
    # Use a cell with no mirror symmetry, on which a flip differs from a rotation
    source = tmp_path / "pair"
    source.mkdir()
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    metal = layout.layer(68, 20)
    top.shapes(metal).insert(kdb.Box(0, 0, 3000, 500))
    top.shapes(metal).insert(kdb.Box(0, 500, 500, 2000))
    top.shapes(layout.layer(68, 5)).insert(kdb.Text("S", kdb.Trans(kdb.Vector(2500, 250))))
    layout.write(str(source / "pair.gds"))
    (source / "pair.spice").write_text(".subckt pair S\n.ends\n")
    done = rotate_cli(source, tmp_path / "out")
    assert done.returncode == 0, done.stderr
    turned_layout, turned_top = read(tmp_path / "out" / "pair.gds")
    expected = kdb.Region([kdb.Box(0, 1500, 3000, 2000), kdb.Box(2500, 0, 3000, 1500)])
    got = regions(turned_layout, turned_top)
    assert (got[(68, 20)] ^ expected).is_empty(), got[(68, 20)]
    assert texts(turned_layout, turned_top) == [("S", 500, 1750)]


def test_two_turns_give_the_cell_back(turned):
    layout, top = read(turned / "pair" / "pair.gds")
    back_layout, back_top = read(turned / "twice" / "pair" / "pair.gds")
    back = regions(back_layout, back_top)
    for key, region in regions(layout, top).items():
        assert (region ^ back[key]).is_empty(), f"layer {key}"
    assert texts(back_layout, back_top) == texts(layout, top)


def test_spice_copied(turned):
    assert (turned / "once" / "pair" / "pair.spice").read_text() == (turned / "pair" / "pair.spice").read_text()


def test_default_folder(turned, tmp_path):
    done = rotate_cli(turned / "pair", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert (turned / "pair_rot180" / "pair.gds").is_file()


@pytest.mark.parametrize("damage", ["no_folder", "no_gds", "no_spice", "garbled_gds", "other_cell", "same_folder"])
def test_bad_input_fails(turned, tmp_path, damage):
    source = tmp_path / "pair"
    if damage != "no_folder":
        source.mkdir()
        (source / "pair.gds").write_bytes((turned / "pair" / "pair.gds").read_bytes())
        (source / "pair.spice").write_text((turned / "pair" / "pair.spice").read_text())
    if damage == "no_gds":
        (source / "pair.gds").unlink()
    if damage == "no_spice":
        (source / "pair.spice").unlink()
    if damage == "garbled_gds":
        (source / "pair.gds").write_bytes(b"not a layout\n")
    if damage == "other_cell":
        layout, top = read(source / "pair.gds")
        top.name = "other"
        layout.write(str(source / "pair.gds"))
    out = source if damage == "same_folder" else tmp_path / "out"
    done = rotate_cli(source, out)
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.startswith("rotate_pair: ")
    if damage != "same_folder":
        assert not (out / "pair.gds").exists()
