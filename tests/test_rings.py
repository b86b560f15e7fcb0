"""Guard ring check"""

from __future__ import annotations

import json
import random
import re
import shlex
import shutil
import subprocess

import klayout.db as kdb
import pytest

from conftest import ROOT, make_variable, natep_env, run_natep
from natep import cli
from natep.blocks.noc import TAPER
from natep.check import rings
from natep.check.layout import LayoutError
from natep.layout.draw import Drawer, new_layout, write_gds
from natep.layout.ring import draw_ring
from natep.tech import sky130 as tech

NOC_EXPECT = ROOT / "tests" / "cases" / "rings" / "noc.toml"
RING_DELETED = ROOT / "tests" / "faults" / "ring_deleted.patch"
LICON = tech.RULES["licon.1"]

# Pair: an NMOS in a p+ ring, and a PMOS beside it, both inside an n+ ring
N_AT = (0, 0)
P_AT = (2600, 0)
P_AROUND = kdb.Box(-500, -500, 1500, 1000)
N_AROUND = kdb.Box(-1700, -1700, 4500, 2200)
KINDS = {"NMOS": "p+", "PMOS": "n+"}
PAIR = {"nmos": ({"kind": "NMOS"}, ["p+", "n+"]), "pmos": ({"kind": "PMOS"}, ["n+"])}


def device(ly, name, kind, implant=True, well=True, length=150, width=None):
    """Make a cell of one gate: diffusion from the origin, with poly across it 425 nm in."""
    cell = ly.create_cell(name)
    d = Drawer(ly, cell, tech)
    w = width or (500 if kind == "n" else 840)
    right = 850 + length
    d.rect("diff", 0, 0, right, w)
    d.rect("poly", 425, -150, 425 + length, w + 150)
    if implant:
        d.rect("nsdm" if kind == "n" else "psdm", -125, -125, right + 125, w + 125)
    if kind == "p" and well:
        d.rect("nwell", -180, -180, right + 180, w + 180)
    return cell


def place(d, cell, x, y, rotate=False):
    d.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(1 if rotate else 0, False, x, y)))


def tables(groups, kinds=KINDS, prefix=""):
    """Return [kinds] and [[group]] tables from {name: (select, rings)} in the order given, names led by prefix."""
    text = f"[{prefix}kinds]\n" + "".join(f"{k} = {json.dumps(v)}\n" for k, v in kinds.items())
    for group, (select, nest) in groups.items():
        table = ", ".join(f"{k} = {json.dumps(v)}" for k, v in select.items())
        text += f'\n[[{prefix}group]]\nname = "{group}"\nselect = {{{table}}}\nrings = {json.dumps(nest)}\n'
    return text


def expect(tmp_path, groups, kinds=KINDS, name="expect.toml"):
    """Write [kinds] and [[group]] tables from {name: (select, rings)} in the order given."""
    path = tmp_path / name
    path.write_text(tables(groups, kinds))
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


def write(tmp_path, ly, name):
    path = tmp_path / f"{name}.gds"
    write_gds(ly, str(path))
    return path


def pair(tmp_path, edit=None, n_at=N_AT, p_ring="p+", p_around=P_AROUND, n_ring=True):
    """Draw the pair, let edit(d, p_ring, n_ring) change it, and write it."""
    ly, d = new_layout("pair", tech)
    place(d, device(ly, "dev_n", "n"), *n_at)
    place(d, device(ly, "dev_p", "p"), *P_AT)
    inner = draw_ring(d, p_around, p_ring, "VSS")
    outer = draw_ring(d, N_AROUND, "n+", "VDD") if n_ring else None
    if edit:
        edit(d, inner, outer)
    return write(tmp_path, ly, "pair")


def check(gds, toml):
    found, summary = rings.problems(gds, toml)
    print("\n".join(found) or summary)
    return found, summary


# Clean pair

PAIR_SUMMARY = ("2 closed tap rings (1 p+, 1 n+); nmos: 1 MOS device in 1 x (p+ inside n+); "
                "pmos: 2 MOS devices in 1 x (n+); each device inside a ring of its kind")


def test_clean_pair_passes(tmp_path):
    print("case: clean pair")
    found, summary = check(pair(tmp_path), expect(tmp_path, PAIR))
    assert found == []
    assert summary == PAIR_SUMMARY


# Open rings

def side_slice(ring, y):
    """Return a box 170 nm high across the band of the ring's right side."""
    return kdb.Box(ring.inner.right, y, ring.outer.right, y + 170)


OPEN_LOOP = "guard ring missing: p+ tap loop at (-0.91, -0.91)-(1.91, 1.41) um is open on "
NO_P_RING = "guard ring missing: nmos: 1 MOS device near (0.5, 0.25) um lies in n+ alone, p+ inside n+ expected"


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
    line = (f"guard ring missing: nmos: 1 MOS device near ({rings._um(x + 500)}, 0.25) um lies in n+ alone, "
            "p+ inside n+ expected")
    assert found == ([] if inside else [line])


WRONG_KIND = "guard ring missing: nmos: 1 MOS device near (0.5, 0.25) um lies in n+ inside n+, p+ inside n+ expected"


def test_ring_of_the_wrong_kind_found(tmp_path):
    print("case: n+ ring in place of the p+ ring around the NMOS")
    found, _ = check(pair(tmp_path, p_ring="n+"), expect(tmp_path, PAIR))
    assert found == [WRONG_KIND]


def test_lone_device_without_ring_found(tmp_path):
    print("case: NMOS alone, no ring anywhere")
    ly, d = new_layout("lone", tech)
    place(d, device(ly, "dev_n", "n"), 0, 0)
    found, _ = check(write(tmp_path, ly, "lone"), expect(tmp_path, {"lone": ({"kind": "NMOS"}, ["p+"])}))
    assert found == ["guard ring missing: lone: 1 MOS device near (0.5, 0.25) um lies in no closed ring, p+ expected"]


@pytest.mark.parametrize("gap, lines", [(3995, 1), (4000, 1), (4005, 2), (4010, 2)])
def test_unringed_devices_share_a_line_when_close(gap, lines, tmp_path):
    print(f"case: two NMOS without a ring, {gap} nm apart, one line up to {2 * rings.CLUSTER} nm")
    ly, d = new_layout("two", tech)
    cell = device(ly, "dev_n", "n")
    place(d, cell, 0, 0)
    place(d, cell, 1000 + gap, 0)
    found, _ = check(write(tmp_path, ly, "two"), expect(tmp_path, {"lone": ({"kind": "NMOS"}, ["p+"])}))
    assert len(found) == lines
    assert all(line.startswith("guard ring missing: lone: ") for line in found)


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


# Nesting, drawn in either order

def nested(tmp_path, inner_kind, outer_kind, outer_first):
    ly, d = new_layout("nested", tech)
    place(d, device(ly, "dev_n", "n"), 0, 0)
    order = [(N_AROUND, outer_kind), (P_AROUND, inner_kind)]
    for around, kind in order if outer_first else order[::-1]:
        draw_ring(d, around, kind, "VSS" if kind == "p+" else "VDD")
    return write(tmp_path, ly, "nested")


@pytest.mark.parametrize("outer_first", [False, True], ids=["inner drawn first", "outer drawn first"])
@pytest.mark.parametrize("inner_kind, outer_kind", [("p+", "n+"), ("n+", "p+")])
def test_innermost_ring_comes_first(inner_kind, outer_kind, outer_first, tmp_path):
    print(f"case: NMOS in {inner_kind} inside {outer_kind}, {'outer' if outer_first else 'inner'} ring drawn first")
    found, _ = check(nested(tmp_path, inner_kind, outer_kind, outer_first),
                     expect(tmp_path, {"nmos": ({"kind": "NMOS"}, ["p+", "n+"])}))
    swapped = "nmos: 1 MOS device near (0.5, 0.25) um lies in n+ inside p+, p+ inside n+ expected"
    assert found == ([] if inner_kind == "p+" else [swapped])


# Members of a group that its selection leaves out

SHARED_P = kdb.Box(-500, -500, 3900, 1400)


@pytest.mark.parametrize("n_ring", [True, False], ids=["in an n+ ring", "no n+ ring"])
def test_member_needs_a_ring_of_its_kind(n_ring, tmp_path):
    print(f"case: PMOS left out of the selection, beside the NMOS in its p+ ring, {'in' if n_ring else 'no'} n+ ring")
    found, _ = check(pair(tmp_path, p_around=SHARED_P, n_ring=n_ring),
                     expect(tmp_path, {"nmos": ({"kind": "NMOS"}, ["p+"])}))
    line = "guard ring missing: nmos: 1 PMOS outside any closed n+ ring near (3.1, 0.42) um"
    assert found == ([] if n_ring else [line])


def test_kinds_read_from_the_file(tmp_path):
    print("case: the pair against [kinds] with NMOS in n+ and PMOS in p+")
    found, _ = check(pair(tmp_path), expect(tmp_path, PAIR, kinds={"NMOS": "n+", "PMOS": "p+"}))
    assert found == ["guard ring missing: pmos: 1 PMOS outside any closed p+ ring near (3.1, 0.42) um"]


def test_groups_sharing_a_ring_found(tmp_path):
    print("case: NMOS and PMOS groups with the same innermost p+ ring")
    groups = {"nmos": ({"kind": "NMOS"}, ["p+", "n+"]), "pmos": ({"kind": "PMOS"}, ["p+", "n+"])}
    found, _ = check(pair(tmp_path, p_around=SHARED_P), expect(tmp_path, groups))
    assert found == [f"nmos and pmos share the p+ ring at {rings._span(SHARED_P.enlarged(410))}"]


# Selection by gate size

def single(tmp_path, length=150, width=420, rotate=False):
    """Draw one NMOS in a p+ ring inside an n+ ring."""
    ly, d = new_layout("single", tech)
    place(d, device(ly, "dev_n", "n", length=length, width=width), 0, 0, rotate)
    inner = draw_ring(d, d.cell.bbox().enlarged(500), "p+", "VSS")
    draw_ring(d, inner.outer.enlarged(800), "n+", "VDD")
    return write(tmp_path, ly, "single")


@pytest.mark.parametrize("key, limit, size, chosen", [
    ("length_min", 0.5, 500, True), ("length_min", 0.5, 495, False),
    ("length_max", 0.5, 500, True), ("length_max", 0.5, 505, False),
    ("width_min", 0.6, 600, True), ("width_min", 0.6, 595, False),
    ("width_max", 0.6, 600, True), ("width_max", 0.6, 605, False),
])
def test_selection_limit(key, limit, size, chosen, tmp_path):
    print(f"case: {key} = {limit} um, gate {size} nm")
    gate = {"length": size} if key.startswith("length") else {"width": size}
    found, _ = check(single(tmp_path, **gate), expect(tmp_path, {"g": ({key: limit}, ["p+", "n+"])}))
    words = f"{'at least' if key.endswith('min') else 'at most'} {limit:g} um {'long' if 'length' in key else 'wide'}"
    assert found == ([] if chosen else [f"g: no MOS device {words} in the layout"])


@pytest.mark.parametrize("rotate", [False, True], ids=["poly along y", "poly along x"])
@pytest.mark.parametrize("key, chosen", [("length_min", True), ("width_min", False)])
def test_gate_length_across_the_channel(key, chosen, rotate, tmp_path):
    print(f"case: gate 0.6 um long and 0.5 um wide, {key} = 0.6 um, {'turned' if rotate else 'upright'}")
    found, _ = check(single(tmp_path, length=600, width=500, rotate=rotate),
                     expect(tmp_path, {"g": ({"kind": "NMOS", key: 0.6}, ["p+"])}))
    words = "at least 0.6 um wide"
    assert found == ([] if chosen else [f"g: no NMOS {words} in the layout"])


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


KINDS_TEXT = '[kinds]\nNMOS = "p+"\nPMOS = "n+"\n'
GROUP_TEXT = '[[group]]\nname = "a"\nselect = {kind = "NMOS"}\nrings = ["p+"]\n'


def group_with(line, old=None):
    """Return the good file with one line of the group replaced, added or taken out."""
    if old is None:
        return KINDS_TEXT + GROUP_TEXT + line
    return KINDS_TEXT + GROUP_TEXT.replace(old, line)


BAD_EXPECT = {
    "garbled TOML": ("[[group]\nname = ", "not valid TOML"),
    "not UTF-8": (b"\xff\xfe[kinds]\n", "not valid TOML"),
    "empty": ("", "no [kinds] table"),
    "no kinds": (GROUP_TEXT, "no [kinds] table"),
    "kinds without PMOS": ('[kinds]\nNMOS = "p+"\n' + GROUP_TEXT, "[kinds] PMOS must be p+ or n+, not None"),
    "kind of ring misspelt": ('[kinds]\nNMOS = "p"\nPMOS = "n+"\n' + GROUP_TEXT, "[kinds] NMOS must be p+ or n+"),
    "unknown kinds key": (KINDS_TEXT + 'CMOS = "p+"\n' + GROUP_TEXT, "[kinds] has unknown key 'CMOS'"),
    "no groups": (KINDS_TEXT, "no [[group]] tables"),
    "empty group list": ("group = []\n" + KINDS_TEXT, "no [[group]] tables"),
    "unknown top key": ("ring_gap = 1\n" + KINDS_TEXT + GROUP_TEXT, "unknown key 'ring_gap'"),
    "cell names": (group_with('cells = ["noc_delay"]\n'), "group 1 has unknown key 'cells'"),
    "device count": (group_with("devices = 16\n"), "group 1 has unknown key 'devices'"),
    "no name": (group_with("", 'name = "a"\n'), "group 1 has no name"),
    "no select": (group_with("", 'select = {kind = "NMOS"}\n'), "group 1 has no select"),
    "no rings": (group_with("", 'rings = ["p+"]\n'), "group 1 has no rings"),
    "empty name": (group_with('name = " "\n', 'name = "a"\n'), "name must be a non-empty string"),
    "empty select": (group_with("select = {}\n", 'select = {kind = "NMOS"}\n'), "select must be a table"),
    "select as text": (group_with('select = "NMOS"\n', 'select = {kind = "NMOS"}\n'), "select must be a table"),
    "unknown select key": (group_with("select = {fingers = 2}\n", 'select = {kind = "NMOS"}\n'),
                           "select has unknown key 'fingers'"),
    "select kind": (group_with('select = {kind = "CMOS"}\n', 'select = {kind = "NMOS"}\n'),
                    "select kind must be NMOS or PMOS"),
    "zero length": (group_with("select = {length_min = 0}\n", 'select = {kind = "NMOS"}\n'),
                    "select length_min must be a positive number of um, not 0"),
    "negative width": (group_with("select = {width_max = -1.0}\n", 'select = {kind = "NMOS"}\n'),
                       "select width_max must be a positive number"),
    "length as text": (group_with('select = {length_min = "1u"}\n', 'select = {kind = "NMOS"}\n'),
                       "select length_min must be a positive number"),
    "width true": (group_with("select = {width_min = true}\n", 'select = {kind = "NMOS"}\n'),
                   "select width_min must be a positive number"),
    "length min above max": (group_with("select = {length_min = 0.6, length_max = 0.5}\n",
                                        'select = {kind = "NMOS"}\n'), "select length_min is above length_max"),
    "width min above max": (group_with("select = {width_max = 0.5, width_min = 0.505}\n",
                                       'select = {kind = "NMOS"}\n'), "select width_min is above width_max"),
    "empty rings": (group_with("rings = []\n", 'rings = ["p+"]\n'), "rings must be a non-empty list"),
    "ring kind misspelt": (group_with('rings = ["p+", "nwell"]\n', 'rings = ["p+"]\n'), "rings must be"),
    "rings as text": (group_with('rings = "p+"\n', 'rings = ["p+"]\n'), "rings must be"),
    "name twice": (KINDS_TEXT + GROUP_TEXT * 2, "used twice"),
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


@pytest.mark.parametrize("low, high", [(0.5, 0.5), (0.5, 0.505)])
@pytest.mark.parametrize("size", ["length", "width"])
def test_bounds_in_order_read(size, low, high, tmp_path):
    print(f"case: {size}_min = {low}, {size}_max = {high}")
    path = tmp_path / "bounds.toml"
    path.write_text(group_with(f"select = {{{size}_max = {high}, {size}_min = {low}}}\n", 'select = {kind = "NMOS"}\n'))
    select = rings.read_expect(path).groups[0].select
    assert select.bounds == {f"{size}_min": round(low * 1000), f"{size}_max": round(high * 1000)}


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
    assert out == [PAIR_SUMMARY]


def test_command_failing(tmp_path, capsys):
    print("case: natep check rings on the pair with an n+ ring around the NMOS")
    code, out, err = run_main([pair(tmp_path, p_ring="n+"), "--expect", expect(tmp_path, PAIR)], capsys)
    assert (code, out, err) == (1, [WRONG_KIND], [])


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


# One table per cell

LONE = {"lone": ({"kind": "NMOS"}, ["p+"])}
GUARDED = {"nmos": ({"kind": "NMOS"}, ["p+", "p+"])}
CELLS = {"pair_gr": GUARDED, "pair": PAIR, "lone": LONE}
LONE_LINE = "guard ring missing: lone: 1 MOS device near (0.5, 0.25) um lies in no closed ring, p+ expected"


def lone(tmp_path):
    """Draw one NMOS with no ring, in the top cell lone."""
    ly, d = new_layout("lone", tech)
    place(d, device(ly, "dev_n", "n"), 0, 0)
    return write(tmp_path, ly, "lone")


def cell_expect(tmp_path, cells, name="cells.toml"):
    """Write a [cell.NAME] table for each cell from {cell: groups} in the order given."""
    path = tmp_path / name
    path.write_text("\n".join(tables(groups, prefix=f"cell.{cell}.") for cell, groups in cells.items()))
    return path


@pytest.mark.parametrize("order", ["pair_gr, pair, lone", "lone, pair, pair_gr"])
def test_table_of_the_top_cell_picked(order, tmp_path):
    print(f"case: cell tables {order}, checked on the pair and on the lone NMOS")
    toml = cell_expect(tmp_path, {cell: CELLS[cell] for cell in order.split(", ")})
    found, summary = check(pair(tmp_path), toml)
    assert (found, summary) == ([], PAIR_SUMMARY)
    found, _ = check(lone(tmp_path), toml)
    assert found == [LONE_LINE]


def test_cell_table_finds_a_fault(tmp_path):
    print("case: the pair against a [cell.pair] table that wants the NMOS in p+ inside p+")
    found, _ = check(pair(tmp_path), cell_expect(tmp_path, {"pair": GUARDED, "lone": LONE}))
    assert found == ["guard ring missing: nmos: 1 MOS device near (0.5, 0.25) um lies in p+ inside n+, "
                     "p+ inside p+ expected"]


def test_one_table_for_every_cell(tmp_path):
    print("case: a file without cell tables, read for two top cell names and none")
    path = expect(tmp_path, PAIR)
    assert rings.read_expect(path, "pair") == rings.read_expect(path, "lone") == rings.read_expect(path)


@pytest.mark.parametrize("names", [["pair_gr", "lone"], ["PAIR"], ["pai"]], ids=str)
def test_top_cell_without_table_refused(names, tmp_path):
    print(f"case: top cell pair against cell tables {', '.join(names)}")
    path = cell_expect(tmp_path, {name: LONE for name in names})
    with pytest.raises(rings.ExpectError) as e:
        rings.problems(pair(tmp_path), path)
    print(e.value)
    assert str(e.value) == f"{path}: no [cell.pair] table for top cell pair (tables: {', '.join(names)})"


@pytest.mark.parametrize("first", ["top-level", "cell"], ids=["top-level first", "cell first"])
@pytest.mark.parametrize("top", ["kinds", "group", "kinds and group"])
def test_both_forms_refused(top, first, tmp_path):
    print(f"case: top-level {top} beside [cell.pair], {first} tables first")
    old = tables(PAIR)
    if top == "kinds":
        old = old[:old.index("\n[[group]]")]
    elif top == "group":
        old = old[old.index("[[group]]"):]
    cell = tables(PAIR, prefix="cell.pair.")
    path = tmp_path / "both.toml"
    path.write_text(old + "\n" + cell if first == "top-level" else cell + "\n" + old)
    with pytest.raises(rings.ExpectError) as e:
        rings.problems(pair(tmp_path), path)
    print(e.value)
    assert str(e.value) == (f"{path}: top-level [kinds] or [[group]] beside [cell.NAME] tables, "
                            "keep one form (checking top cell pair)")


PAIR_TABLE = tables(PAIR, prefix="cell.pair.")
GUARDED_TABLE = tables(GUARDED, prefix="cell.pair_gr.")

BAD_CELLS = {
    "cell key empty": ("[cell]\n", "no [cell.NAME] tables (checking top cell pair)"),
    "cell as text": ('cell = "pair"\n', "cell must hold [cell.NAME] tables, not 'pair' (checking top cell pair)"),
    "cell table as number": ("[cell]\npair = 1\n", "[cell.pair] is not a table"),
    "empty cell table": ("[cell.pair]\n" + GUARDED_TABLE, "[cell.pair] is empty"),
    "unknown cell key": ("[cell.pair]\nring_gap = 1\n" + PAIR_TABLE, "[cell.pair] has unknown key 'ring_gap'"),
    "no kinds": (PAIR_TABLE[PAIR_TABLE.index("[[cell.pair.group]]"):], "cell pair: no [kinds] table"),
    "no groups": (PAIR_TABLE[:PAIR_TABLE.index("\n[[cell.pair.group]]")], "cell pair: no [[group]] tables"),
    "group as one table": (tables(LONE, prefix="cell.pair.").replace("[[cell.pair.group]]", "[cell.pair.group]"),
                           "cell pair: no [[group]] tables"),
    "kinds misspelt": (PAIR_TABLE.replace('NMOS = "p+"', 'NMOS = "p"'), "cell pair: [kinds] NMOS must be p+ or n+"),
    "ring kind misspelt": (tables({"nmos": ({"kind": "NMOS"}, ["p+", "nwell"])}, prefix="cell.pair."),
                           "cell pair: group 1 (nmos): rings must be"),
    "other cell garbled": (PAIR_TABLE + GUARDED_TABLE[:GUARDED_TABLE.index("\n[[cell.pair_gr.group]]")],
                           "cell pair_gr: no [[group]] tables"),
}


@pytest.mark.parametrize("case", list(BAD_CELLS))
def test_bad_cell_table_refused(case, tmp_path):
    print(f"case: cell tables with {case}")
    text, message = BAD_CELLS[case]
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(rings.ExpectError) as e:
        rings.problems(pair(tmp_path), path)
    print(e.value)
    assert str(e.value).startswith(f"{path}: ") and message in str(e.value) and "\n" not in str(e.value)


def test_cell_tables_need_the_cell(tmp_path):
    print("case: cell tables read without a top cell name")
    path = cell_expect(tmp_path, CELLS)
    with pytest.raises(rings.ExpectError, match="the top cell name is needed"):
        rings.read_expect(path)


@pytest.mark.parametrize("case", ["table", "no table"])
def test_command_cell_tables(case, tmp_path, capsys):
    print(f"case: natep check rings on the pair, cell tables with {case} for it")
    cells = CELLS if case == "table" else {"pair_gr": GUARDED, "lone": LONE}
    code, out, err = run_main([pair(tmp_path), "--expect", cell_expect(tmp_path, cells)], capsys)
    if case == "table":
        assert (code, out, err) == (0, [PAIR_SUMMARY], [])
    else:
        assert (code, out, len(err)) == (2, [], 1)
        assert err[0].startswith("natep: ") and "no [cell.pair] table for top cell pair" in err[0]


# NOC at the default sizes and the corners that make noc builds

def makefile_nocs() -> dict[str, list[str]]:
    """Return the natep block arguments of each NOC that make noc builds, by cell name."""
    nocs = {"noc": shlex.split(make_variable("NOC_ARGS"))}
    for name in make_variable("NOC_SIZES").split():
        nocs[name] = shlex.split(make_variable(f"ARGS_{name}")) + ["--name", name]
    return nocs


NOCS = makefile_nocs()


def build_nocs(source, out):
    """Build every NOC of the Makefile with the natep of source, and return their GDS and parameters."""
    built = {}
    for name, args in NOCS.items():
        print(f"building {name} from {source}", flush=True)
        done = run_natep(["block", *args, "--netlister", "plain", "-o", str(out / name)], cwd=out,
                         env=natep_env(source))
        assert done.returncode == 0, done.stderr
        built[name] = (out / name / f"{name}.gds", json.loads((out / name / f"{name}.json").read_text())["params"])
    return built


@pytest.fixture(scope="module")
def nocs(tmp_path_factory):
    return build_nocs(ROOT, tmp_path_factory.mktemp("nocs"))


@pytest.fixture(scope="module")
def nocs_without_ring(tmp_path_factory):
    """Build the NOCs from a copy of natep with the ring-deleted fault applied."""
    copy = tmp_path_factory.mktemp("ring_deleted")
    shutil.copytree(ROOT / "natep", copy / "natep", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(RING_DELETED)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return build_nocs(copy, copy)


def driver_fingers(params):
    """Return the fingers of the driver's three stages, as natep/blocks/noc.py sizes them."""
    return [1, max(1, round(params["drive"] / TAPER)), params["drive"]]


def test_size_corners_listed():
    print(f"NOCs of the Makefile: {', '.join(NOCS)}")
    assert list(NOCS) == ["noc", "noc_d2_f1", "noc_d16_f32"]


@pytest.mark.parametrize("name", list(NOCS))
def test_noc_rings(name, nocs):
    print(f"case: {name} against tests/cases/rings/noc.toml")
    gds, params = nocs[name]
    found, summary = check(gds, NOC_EXPECT)
    assert found == []
    if name != "noc":
        assert name == f"noc_d{params['delay_stages']}_f{params['drive']}"

    # Count each side's gates, every finger an NMOS and a PMOS
    chain = 2 * params["delay_stages"] * 2
    driver = 2 * sum(driver_fingers(params)) * 2
    assert summary == (f"8 closed tap rings (4 p+, 4 n+); delay chain: {chain} MOS devices in 2 x (p+ inside n+); "
                       f"driver: {driver} MOS devices in 2 x (p+ inside n+); each device inside a ring of its kind")


DELETED = re.compile(r"guard ring missing: driver: (\d+) MOS devices near \(([-\d.]+), ([-\d.]+)\) um "
                     r"lie in n\+ alone, p\+ inside n\+ expected")


@pytest.mark.parametrize("name", list(NOCS))
def test_deleted_ring_found(name, nocs_without_ring):
    print(f"case: {name} built with {RING_DELETED.name}")
    gds, params = nocs_without_ring[name]
    found, _ = check(gds, NOC_EXPECT)

    # Expect one line for each side, over the driver gates at least 2 um wide: every
    # PMOS, and the NMOS of the second and third stages
    fingers = driver_fingers(params)
    chosen = sum(fingers) + sum(fingers[1:])
    matched = [DELETED.fullmatch(line) for line in found]
    assert len(found) == 2 and all(matched)
    assert [int(m.group(1)) for m in matched] == [chosen, chosen]
    assert matched[0].group(2) == matched[1].group(2) and float(matched[0].group(3)) == -float(matched[1].group(3))


def test_fault_command_on_the_default(nocs_without_ring):
    print("case: the fault's own command on the default NOC with the ring deleted")
    gds = nocs_without_ring["noc"][0]
    done = run_natep(["check", "rings", str(gds), "--expect", str(NOC_EXPECT)], cwd=ROOT)
    print(done.stdout + done.stderr)
    assert done.returncode == 1 and done.stderr == ""
    assert "guard ring missing" in done.stdout
