"""Guard ring check"""

from __future__ import annotations

import random

import klayout.db as kdb
import pytest

from conftest import ROOT, run_natep
from natep import cli
from natep.blocks.noc import Noc
from natep.check import rings
from natep.check.layout import LayoutError
from natep.layout.draw import Drawer, new_layout, write_gds
from natep.layout.ring import draw_ring
from natep.tech import sky130 as tech

NOC_EXPECT = ROOT / "tests" / "cases" / "rings" / "noc.toml"
LICON = tech.RULES["licon.1"]

# Pair: an NMOS in a p+ ring, and a PMOS beside it, both inside an n+ ring
N_AT = (0, 0)
P_AT = (2600, 0)
P_AROUND = kdb.Box(-500, -500, 1500, 1000)
N_AROUND = kdb.Box(-1700, -1700, 4500, 2200)
PAIR = {"pair": (["dev_n", "dev_p"], 2, 2)}


def device(ly, name, kind, implant=True, well=True):
    """Make a cell of one gate: diff at the origin, 1 um long, with poly across it."""
    cell = ly.create_cell(name)
    d = Drawer(ly, cell, tech)
    w = 500 if kind == "n" else 840
    d.rect("diff", 0, 0, 1000, w)
    d.rect("poly", 425, -150, 575, w + 150)
    if implant:
        d.rect("nsdm" if kind == "n" else "psdm", -125, -125, 1125, w + 125)
    if kind == "p" and well:
        d.rect("nwell", -180, -180, 1180, w + 180)
    return cell


def place(d, cell, x, y):
    d.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))


def expect(tmp_path, groups, name="expect.toml"):
    """Write [[group]] tables from {name: (cells, devices, rings)} in the order given."""
    text = ""
    for group, (cells, devices, count) in groups.items():
        listed = ", ".join(f'"{c}"' for c in cells)
        text += f'[[group]]\nname = "{group}"\ncells = [{listed}]\ndevices = {devices}\nrings = {count}\n\n'
    path = tmp_path / name
    path.write_text(text)
    return path


def cut(d, layers, box):
    """Take box out of the named layers of the top cell."""
    for name in layers:
        shapes = d.cell.shapes(d.layer(name))
        left = kdb.Region(shapes) - kdb.Region(box)
        shapes.clear()
        shapes.insert(left)


def erase(d, layer, box):
    """Remove the shapes of a layer that lie inside box."""
    shapes = d.cell.shapes(d.layer(layer))
    for shape in list(shapes.each()):
        if box.contains(shape.bbox().p1) and box.contains(shape.bbox().p2):
            shapes.erase(shape)


def pair(tmp_path, edit=None, n_at=N_AT, p_ring="p+"):
    """Draw the pair, let edit(d, p_ring, n_ring) change it, and write it."""
    ly, d = new_layout("pair", tech)
    place(d, device(ly, "dev_n", "n"), *n_at)
    place(d, device(ly, "dev_p", "p"), *P_AT)
    inner = draw_ring(d, P_AROUND, p_ring, "VSS")
    outer = draw_ring(d, N_AROUND, "n+", "VDD")
    if edit:
        edit(d, inner, outer)
    path = tmp_path / "pair.gds"
    write_gds(ly, str(path))
    return path


def check(gds, toml):
    found, summary = rings.problems(gds, toml)
    print("\n".join(found) or summary)
    return found, summary


# Clean pair

def test_clean_pair_passes(tmp_path):
    print("case: clean pair")
    found, summary = check(pair(tmp_path), expect(tmp_path, PAIR))
    assert found == []
    assert summary == "2 closed tap rings (1 p+, 1 n+); 1 group, 2 MOS devices, each inside a ring of its kind"


# Open rings

def side_slice(ring, y):
    """Return a box 170 nm high across the band of the ring's right side."""
    return kdb.Box(ring.inner.right, y, ring.outer.right, y + 170)


OPEN_LOOP = "guard ring missing: p+ tap loop at (-0.91, -0.91)-(1.91, 1.41) um is open on "
NO_P_RING = "guard ring missing: pair: 1 NMOS outside any closed p+ ring near (0.5, 0.25) um"


@pytest.mark.parametrize("layers, line", [
    (["tap", "li", "met1"], NO_P_RING),
    (["tap"], NO_P_RING),
    (["li"], OPEN_LOOP + "li"),
    (["met1"], OPEN_LOOP + "met1"),
    (["li", "met1"], OPEN_LOOP + "li, met1"),
], ids=["tap li met1", "tap", "li", "met1", "li met1"])
def test_ring_cut_across_found(layers, line, tmp_path):
    print(f"case: p+ ring cut across on {', '.join(layers)}")
    found, _ = check(pair(tmp_path, lambda d, p, n: cut(d, layers, side_slice(p, 165))), expect(tmp_path, PAIR))
    assert found == [line]


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_side_without_cuts_found(layer, tmp_path):
    print(f"case: no {layer} along the right side of the p+ ring")

    def edit(d, p, n):
        erase(d, layer, kdb.Box(p.inner.right, p.inner.bottom, p.outer.right, p.inner.top))
    found, _ = check(pair(tmp_path, edit), expect(tmp_path, PAIR))
    assert found == [OPEN_LOOP + layer]


@pytest.mark.parametrize("gap, closed", [(990, True), (1000, True), (1005, False), (1010, False)])
def test_cut_gap_limit(gap, closed, tmp_path):
    print(f"case: licon gap of {gap} nm along one side, limit {rings.MAX_CUT_GAP} nm")

    def edit(d, p, n):
        # Redraw the right column as two licons with the gap between them, 200 nm from the rows
        erase(d, "licon", kdb.Box(p.inner.right, p.inner.bottom, p.outer.right, p.inner.top))
        x = (p.inner.right + p.outer.right) // 2
        row_edge = p.inner.bottom - (p.outer.right - p.inner.right) // 2 + LICON // 2
        low = row_edge + 200
        high = low + LICON + gap
        for y in (low, high):
            d.rect("licon", x - LICON // 2, y, x + LICON // 2, y + LICON)
    found, _ = check(pair(tmp_path, edit), expect(tmp_path, PAIR))
    assert found == ([] if closed else [OPEN_LOOP + "licon"])


def test_ring_without_implant_found(tmp_path):
    print("case: p+ ring with its psdm removed")

    def edit(d, p, n):
        d.cell.shapes(d.layer("psdm")).clear()
    found, _ = check(pair(tmp_path, edit), expect(tmp_path, PAIR))
    assert found == ["guard ring missing: tap loop at (-0.91, -0.91)-(1.91, 1.41) um "
                     "lies wholly in neither psdm nor nsdm"]


@pytest.mark.parametrize("kind", ["p+", "n+"])
def test_ring_in_both_implants_found(kind, tmp_path):
    print(f"case: {kind} ring drawn in both psdm and nsdm")
    spans = {}

    # Cover the ring's tap band with the other implant as well
    def edit(d, p, n):
        ring = p if kind == "p+" else n
        spans[kind] = rings._span(ring.outer)
        band = kdb.Region(ring.outer) - kdb.Region(ring.inner)
        d.cell.shapes(d.layer("nsdm" if kind == "p+" else "psdm")).insert(band)
    found, _ = check(pair(tmp_path, edit), expect(tmp_path, PAIR))
    assert found == [f"guard ring missing: tap loop at {spans[kind]} lies in both psdm and nsdm"]


# Devices and their rings

@pytest.mark.parametrize("poke, inside", [(-5, True), (0, True), (5, False), (10, False)])
def test_device_at_the_ring_edge(poke, inside, tmp_path):
    print(f"case: NMOS diffusion {poke} nm past the p+ ring's hole")
    x = P_AROUND.right - 1000 + poke
    found, _ = check(pair(tmp_path, n_at=(x, 0)), expect(tmp_path, PAIR))
    line = f"guard ring missing: pair: 1 NMOS outside any closed p+ ring near ({rings._um(x + 500)}, 0.25) um"
    assert found == ([] if inside else [line])


def test_ring_of_the_wrong_kind_found(tmp_path):
    print("case: n+ ring in place of the p+ ring around the NMOS")
    found, _ = check(pair(tmp_path, p_ring="n+"), expect(tmp_path, PAIR))
    assert found == [NO_P_RING]


def test_lone_device_without_ring_found(tmp_path):
    print("case: NMOS alone, no ring anywhere")
    ly, d = new_layout("lone", tech)
    place(d, device(ly, "dev_n", "n"), 0, 0)
    path = tmp_path / "lone.gds"
    write_gds(ly, str(path))
    found, _ = check(path, expect(tmp_path, {"lone": (["dev_n"], 1, 1)}))
    assert found == ["guard ring missing: lone: 1 NMOS outside any closed p+ ring near (0.5, 0.25) um"]


@pytest.mark.parametrize("case, implant, well, why", [
    ("no implant", False, True, "lies wholly in neither nsdm nor psdm"),
    ("PMOS without nwell", True, False, "lies in psdm outside nwell"),
], ids=["no implant", "no nwell"])
def test_device_without_implant_found(case, implant, well, why, tmp_path):
    print(f"case: {case}, beside the pair")

    def edit(d, p, n):
        place(d, device(d.layout, "dev_x", "p", implant=implant, well=well), 6000, 0)
    found, _ = check(pair(tmp_path, edit), expect(tmp_path, PAIR))
    assert found == [f"MOS diffusion with 1 gate at (6.5, 0.42) um {why}"]


@pytest.mark.parametrize("devices", [3, 1])
def test_device_count_found(devices, tmp_path):
    print(f"case: {devices} devices expected, 2 drawn")
    found, _ = check(pair(tmp_path), expect(tmp_path, {"pair": (["dev_n", "dev_p"], devices, 2)}))
    assert found == [f"pair: 2 MOS devices, {devices} expected"]


def test_absent_cell_found(tmp_path):
    print("case: a group of a cell not in the layout")
    groups = {**PAIR, "ghost": (["dev_q"], 1, 1)}
    found, _ = check(pair(tmp_path), expect(tmp_path, groups))
    assert found == ["ghost: no cell dev_q in the layout"]


# Ring counts of two groups

def groups_layout(tmp_path, short=None):
    """Draw groups X and Y: two NMOS, each in its own p+ ring, and a PMOS, all in an n+ ring.

    The short group has one p+ ring around both NMOS.
    """
    ly, d = new_layout("two", tech)
    for k, group in enumerate(("X", "Y")):
        dx = k * 12000
        nmos, pmos = device(ly, f"{group}_n", "n"), device(ly, f"{group}_p", "p")
        place(d, nmos, dx, 0)
        place(d, nmos, dx + 3500, 0)
        place(d, pmos, dx + 6500, 0)
        if group == short:
            draw_ring(d, kdb.Box(dx - 500, -500, dx + 5000, 1000), "p+", "VSS")
        else:
            draw_ring(d, kdb.Box(dx - 500, -500, dx + 1500, 1000), "p+", "VSS")
            draw_ring(d, kdb.Box(dx + 3000, -500, dx + 5000, 1000), "p+", "VSS")
        draw_ring(d, kdb.Box(dx - 1700, -1700, dx + 8200, 2200), "n+", "VDD")
    path = tmp_path / "two.gds"
    write_gds(ly, str(path))
    return path


def two_groups(tmp_path, order, counts):
    return expect(tmp_path, {g: ([f"{g}_n", f"{g}_p"], 3, counts[g]) for g in order})


@pytest.mark.parametrize("short", ["X", "Y"])
@pytest.mark.parametrize("order", ["XY", "YX"])
def test_group_short_of_a_ring_found(short, order, tmp_path):
    print(f"case: group {short} short of one ring, groups listed {order}")
    found, _ = check(groups_layout(tmp_path, short), two_groups(tmp_path, order, {"X": 3, "Y": 3}))
    assert found == [f"guard ring missing: {short}: 2 rings of its kind around its devices, 3 expected"]


@pytest.mark.parametrize("order", ["XY", "YX"])
def test_group_with_a_ring_too_many_found(order, tmp_path):
    print(f"case: group Y with one ring more than expected, groups listed {order}")
    found, _ = check(groups_layout(tmp_path), two_groups(tmp_path, order, {"X": 3, "Y": 2}))
    assert found == ["Y: 3 rings of its kind around its devices, 2 expected"]


def test_two_groups_clean(tmp_path):
    print("case: groups X and Y, each in three rings")
    found, summary = check(groups_layout(tmp_path), two_groups(tmp_path, "XY", {"X": 3, "Y": 3}))
    assert found == []
    assert summary == "6 closed tap rings (4 p+, 2 n+); 2 groups, 6 MOS devices, each inside a ring of its kind"


# Unreadable inputs

def garbled(tmp_path, name, size=4096):
    path = tmp_path / name
    path.write_bytes(random.Random(7).randbytes(size))
    return path


@pytest.mark.parametrize("case", ["missing", "random bytes", "truncated"])
def test_unreadable_gds_refused(case, tmp_path):
    print(f"case: GDS {case}")
    gds = tmp_path / "absent.gds"
    if case == "random bytes":
        gds = garbled(tmp_path, "garbled.gds")
    elif case == "truncated":
        gds = tmp_path / "truncated.gds"
        gds.write_bytes(pair(tmp_path).read_bytes()[:1000])
    with pytest.raises(LayoutError) as e:
        rings.problems(gds, expect(tmp_path, PAIR))
    print(e.value)
    assert "\n" not in str(e.value)


BAD_EXPECT = {
    "garbled TOML": ("[[group]\nname = ", "not valid TOML"),
    "not UTF-8": (b"\xff\xfe[[group]]\n", "not valid TOML"),
    "empty": ("", "no [[group]] tables"),
    "empty group list": ("group = []\n", "no [[group]] tables"),
    "unknown top key": ('ring_gap = 1\n[[group]]\nname = "a"\ncells = ["c"]\ndevices = 1\nrings = 1\n',
                        "unknown key 'ring_gap'"),
    "unknown group key": ('[[group]]\nname = "a"\ncells = ["c"]\ndevices = 1\nrings = 1\nkind = "p+"\n',
                          "group 1 has unknown key 'kind'"),
    "no name": ('[[group]]\ncells = ["c"]\ndevices = 1\nrings = 1\n', "group 1 has no name"),
    "no cells": ('[[group]]\nname = "a"\ndevices = 1\nrings = 1\n', "group 1 has no cells"),
    "no devices": ('[[group]]\nname = "a"\ncells = ["c"]\nrings = 1\n', "group 1 has no devices"),
    "no rings": ('[[group]]\nname = "a"\ncells = ["c"]\ndevices = 1\n', "group 1 has no rings"),
    "empty cells": ('[[group]]\nname = "a"\ncells = []\ndevices = 1\nrings = 1\n', "cells must be"),
    "zero rings": ('[[group]]\nname = "a"\ncells = ["c"]\ndevices = 1\nrings = 0\n', "rings must be"),
    "devices as text": ('[[group]]\nname = "a"\ncells = ["c"]\ndevices = "2"\nrings = 1\n', "devices must be"),
    "devices true": ('[[group]]\nname = "a"\ncells = ["c"]\ndevices = true\nrings = 1\n', "devices must be"),
    "name twice": ('[[group]]\nname = "a"\ncells = ["c"]\ndevices = 1\nrings = 1\n' * 2, "used twice"),
}


@pytest.mark.parametrize("case", list(BAD_EXPECT))
def test_bad_expectation_refused(case, tmp_path):
    print(f"case: expectation file {case}")
    text, message = BAD_EXPECT[case]
    path = tmp_path / "bad.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(rings.ExpectError) as e:
        rings.problems(pair(tmp_path), path)
    print(e.value)
    assert message in str(e.value) and "\n" not in str(e.value)


def test_missing_expectation_refused(tmp_path):
    print("case: no expectation file")
    with pytest.raises(rings.ExpectError, match="no such file"):
        rings.problems(pair(tmp_path), tmp_path / "absent.toml")


# Command line

def run_main(args, capsys):
    # Keep the progress lines printed so far apart from the command's output
    progress = capsys.readouterr().out
    code = cli.main(["check", "rings", *map(str, args)])
    out, err = capsys.readouterr()
    print(f"{progress}exit {code}: {out.strip()}{err.strip()}")
    return code, out.splitlines(), err.splitlines()


def test_command_clean(tmp_path, capsys):
    print("case: natep check rings on the clean pair")
    code, out, err = run_main([pair(tmp_path), "--expect", expect(tmp_path, PAIR)], capsys)
    assert (code, err) == (0, [])
    assert out == ["2 closed tap rings (1 p+, 1 n+); 1 group, 2 MOS devices, each inside a ring of its kind"]


def test_command_failing(tmp_path, capsys):
    print("case: natep check rings on the pair with an n+ ring around the NMOS")
    code, out, err = run_main([pair(tmp_path, p_ring="n+"), "--expect", expect(tmp_path, PAIR)], capsys)
    assert (code, out, err) == (1, [NO_P_RING], [])


@pytest.mark.parametrize("case", ["missing GDS", "garbled GDS", "garbled TOML", "missing TOML"])
def test_command_unreadable(case, tmp_path, capsys):
    print(f"case: natep check rings with {case}")
    gds, toml = pair(tmp_path), expect(tmp_path, PAIR)
    if case == "missing GDS":
        gds = tmp_path / "absent.gds"
    elif case == "garbled GDS":
        gds = garbled(tmp_path, "garbled.gds")
    elif case == "garbled TOML":
        toml = garbled(tmp_path, "garbled.toml", 300)
    else:
        toml = tmp_path / "absent.toml"
    code, out, err = run_main([gds, "--expect", toml], capsys)
    assert (code, out, len(err)) == (2, [], 1)
    assert err[0].startswith("natep: ")


@pytest.mark.parametrize("case, code", [("clean", 0), ("wrong ring", 1)])
def test_command_as_run(case, code, tmp_path):
    print(f"case: python -m natep.cli check rings, {case}")
    gds = pair(tmp_path, p_ring="p+" if case == "clean" else "n+")
    done = run_natep(["check", "rings", str(gds), "--expect", str(expect(tmp_path, PAIR))], cwd=tmp_path)
    print(done.stdout + done.stderr)
    assert done.returncode == code
    assert len(done.stdout.splitlines()) == 1 and done.stderr == ""


# NOC

@pytest.fixture(scope="module")
def noc(tmp_path_factory):
    print("drawing the NOC", flush=True)
    ly, d = Noc().layout()
    path = tmp_path_factory.mktemp("noc") / "noc.gds"
    write_gds(ly, str(path))
    return path, d


def test_noc_rings(noc):
    print("case: the NOC against tests/cases/rings/noc.toml")
    found, summary = check(noc[0], NOC_EXPECT)
    assert found == []

    # Count from noc_layout.py: draw_side draws ring_pair (a p+ and an n+ ring) around the
    # chain and around the driver, and draw places the side cell twice, so 2 x 2 x 2 rings,
    # half p+. Each side places 4 noc_delay cells of 1 finger and drv1, drv2, drv3 of
    # 1, 2 and 8 fingers, each finger an NMOS and a PMOS gate: 2 x (4 + 1 + 2 + 8) x 2.
    sides, pairs, stages, fingers = 2, 2, 4, 1 + 2 + 8
    ring_count = sides * pairs * 2
    devices = sides * (stages + fingers) * 2
    assert (ring_count, devices) == (8, 60)
    assert summary == (f"{ring_count} closed tap rings ({ring_count // 2} p+, {ring_count // 2} n+); 2 groups, "
                       f"{devices} MOS devices, each inside a ring of its kind")


def test_noc_driver_ring_cut_found(noc, tmp_path):
    print("case: the NOC with the driver's p+ ring cut across on tap, li and met1 in the side cell")
    ring = next(r for group, r in noc[1].meta["side"].rings if group == "driver" and r.kind == "p+")
    y = (ring.inner.bottom + ring.inner.top) // 2
    ly = kdb.Layout()
    ly.read(str(noc[0]))
    side = ly.cell("noc_side")
    for name in ("tap", "li", "met1"):
        shapes = side.shapes(ly.layer(*tech.LAYERS[name]))
        left = kdb.Region(shapes) - kdb.Region(kdb.Box(ring.outer.left, y, ring.inner.left, y + 170))
        shapes.clear()
        shapes.insert(left)
    path = tmp_path / "cut.gds"
    write_gds(ly, str(path))
    found, _ = check(path, NOC_EXPECT)

    # Expect each side's 11 driver NMOS outside their p+ ring
    assert len(found) >= 2
    assert all(line.startswith("guard ring missing: driver: ") and "NMOS outside any closed p+ ring" in line
               for line in found)
    assert sum(int(line.split()[4]) for line in found) == 22
