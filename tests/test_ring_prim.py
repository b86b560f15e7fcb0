"""Guard ring primitive"""

from __future__ import annotations

import json
import random
import re
import shutil

import klayout.db as kdb
import pytest

from conftest import run_natep
from natep.check import rings
from natep.check.layout import _metal_netlist, labels
from natep.layout.draw import new_layout, write_gds
from natep.layout.ring import IMPLANT_OVER, WELL_OVER
from natep.prim import ring as ringmod
from natep.prim.cell import ParamError
from natep.prim.inverter import Inverter
from natep.prim.mos import Mos
from natep.prim.ring import Ringed, clearance
from natep.tech import sky130 as tech

KINDS = {"NMOS": "p+", "PMOS": "n+"}
SUBCKT = re.compile(r"^\.subckt (\S+)([^\n]*(?:\n\+[^\n]*)*)", re.I | re.M)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build the cells that rings go around: an nfet, a pfet and an inverter."""
    base = tmp_path_factory.mktemp("cells")
    cells = {
        "nfet": Mos(kind="nfet", w=1, l=0.15, fingers=2, name="nfet"),
        "pfet": Mos(kind="pfet", w=1, l=0.15, fingers=2, name="pfet"),
        "inv": Inverter(name="inv"),
    }
    for name, cell in cells.items():
        print(f"building {name}", flush=True)
        cell.write(str(base / name))
    return base


def copy(built, name, tmp_path, folder=None):
    """Copy a built cell's folder, so that a test can edit it."""
    out = tmp_path / (folder or name)
    shutil.copytree(built / name, out)
    return out


def edit_json(folder, name, edit):
    path = folder / f"{name}.json"
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data, indent=1))


def ring_cli(tmp_path, around, kind, *extra, out="out"):
    args = ["prim", "ring", "--around", str(around), "--kind", kind, "-o", str(tmp_path / out), *extra]
    done = run_natep(args, cwd=tmp_path)
    print(f"natep {' '.join(args)}: exit {done.returncode} {done.stderr.strip()}")
    return done


def refused(done, tmp_path, out="out") -> str:
    """Check a refusal: exit 2, one line on stderr, nothing on stdout and no output folder."""
    assert done.returncode == 2
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("natep: ")
    assert not (tmp_path / out).exists()
    return lines[0]


def ports_of(spice: str, name: str) -> list[str]:
    """Return the ports of a subcircuit in SPICE written by either netlister."""
    for match in SUBCKT.finditer(spice):
        if match.group(1) == name:
            return match.group(2).replace("\n+", " ").split()
    raise AssertionError(f"no .subckt {name}")


def top_layout(path):
    ly = kdb.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def same_net(path, points) -> bool:
    """Return whether the met1 under every (x, y) point, nm, is one net."""
    # Flatten first, because cluster ids count within each cell
    ly, top = top_layout(path)
    top.flatten(True)
    l2n, layers = _metal_netlist(ly, top, tech)
    nets = [l2n.probe_net(layers["met1"], kdb.DPoint(x * ly.dbu, y * ly.dbu)) for x, y in points]
    assert all(n is not None and n.circuit().name == top.name for n in nets)
    return len({n.cluster_id for n in nets}) == 1


# Missing and garbled --around

def _no_key(key):
    return lambda folder: edit_json(folder, "nfet", lambda d: d.pop(key))


def _write(name, text):
    return lambda folder: (folder / name).write_text(text)


def _gds_bytes(data):
    return lambda folder: (folder / "nfet.gds").write_bytes(data(folder / "nfet.gds"))


def _renamed_top(folder):
    ly, top = top_layout(folder / "nfet.gds")
    top.name = "other"
    write_gds(ly, str(folder / "nfet.gds"))


def _two_tops(folder):
    ly, _ = top_layout(folder / "nfet.gds")
    ly.create_cell("extra")
    write_gds(ly, str(folder / "nfet.gds"))


GARBLED = {
    "missing folder": (lambda folder: shutil.rmtree(folder), "no such folder"),
    "a file, not a folder": (lambda folder: (shutil.rmtree(folder), folder.write_text("x")), "is a file"),
    "no JSON": (lambda folder: (folder / "nfet.json").unlink(), "holds no cell"),
    "two JSONs": (_write("other.json", "{}"), "holds 2 cells"),
    "JSON without its GDS": (lambda folder: (folder / "nfet.gds").unlink(), "no nfet.gds"),
    "JSON that is not JSON": (_write("nfet.json", '{"name": "nfet", '), "not readable JSON"),
    "JSON that is a list": (_write("nfet.json", "[]"), "no JSON object"),
    **{f"JSON without {key}": (_no_key(key), f"has no {key}")
       for key in ("name", "ports", "bbox_um", "bodies", "circuit")},
    "JSON of another name": (lambda folder: edit_json(folder, "nfet", lambda d: d.update(name="pfet")),
                             "describes a cell named"),
    "garbled circuit": (lambda folder: edit_json(folder, "nfet", lambda d: d["circuit"].pop("subckts")),
                        "garbled circuit"),
    "a body of no kind": (lambda folder: edit_json(folder, "nfet", lambda d: d["bodies"][0].update(kind="x")),
                          "a body needs a kind"),
    "a tie of no side": (lambda folder: edit_json(folder, "nfet", lambda d: d["bodies"][0]["tie"].pop("side")),
                         "the tie of body B needs"),
    "a box unlike the GDS's": (lambda folder: edit_json(folder, "nfet", lambda d: d["bbox_um"].__setitem__(0, -5)),
                               "give different boxes"),
    "GDS of random bytes": (_gds_bytes(lambda path: random.Random(7).randbytes(4096)), "not a readable GDS"),
    "GDS truncated": (_gds_bytes(lambda path: path.read_bytes()[:300]), "not a readable GDS"),
    "GDS whose top cell is another": (_renamed_top, "the top cell must be nfet alone, not other"),
    "GDS with two top cells": (_two_tops, "the top cell must be nfet alone"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_around_refused(case, built, tmp_path):
    print(f"case: --around with {case}")
    folder = copy(built, "nfet", tmp_path, "around")
    edit, words = GARBLED[case]
    edit(folder)
    line = refused(ring_cli(tmp_path, folder, "p+"), tmp_path)
    assert line.startswith(f"natep: {folder}: ")
    assert words in line

    # Refused on construction, before anything is drawn
    with pytest.raises(ParamError, match=re.escape(words)):
        Ringed(around=folder, kind="p+")


def test_tie_off_met1_refused(built, tmp_path):
    print("case: a tie box where the GDS has no met1")
    folder = copy(built, "nfet", tmp_path, "around")
    edit_json(folder, "nfet", lambda d: d["bodies"][0]["tie"].update(box=[-135, -20, 1295, 545]))
    line = refused(ring_cli(tmp_path, folder, "p+"), tmp_path)
    assert line.endswith("the tie of B at (-0.135, -0.02)-(1.295, 0.545) um is not all met1")


def test_kit_of_the_cell_checked(built, tmp_path):
    print("case: a cell drawn for another kit, and a ring of a kit not on this machine")
    folder = copy(built, "nfet", tmp_path, "around")
    edit_json(folder, "nfet", lambda d: d.update(kit="nokit"))
    line = refused(ring_cli(tmp_path, folder, "p+"), tmp_path)
    assert line.endswith("the cell is drawn for kit nokit, not sky130")
    with pytest.raises(ParamError, match="nokit"):
        Ringed(around=built / "nfet", kind="p+", tech="nokit")


def test_ring_kind_checked(built):
    print("case: a ring of kind p")
    with pytest.raises(ParamError, match="a ring is p\\+ or n\\+, not 'p'"):
        Ringed(around=built / "nfet", kind="p")


def test_name_of_a_cell_inside_refused(built, tmp_path):
    print("case: --name of the enclosed cell")
    line = refused(ring_cli(tmp_path, built / "nfet", "p+", "--name", "nfet"), tmp_path)
    assert line == f"natep: cell name nfet is already taken by a cell inside {built / 'nfet'}"


# Body rules (DR3)

@pytest.mark.parametrize("order", ["VDD first", "VSS first"])
def test_ring_joining_two_ports_refused(order, built, tmp_path):
    print(f"case: an inverter whose VDD is edited into a second p+ body, {order} in the list")
    folder = copy(built, "inv", tmp_path, "around")

    def edit(data):
        for body in data["bodies"]:
            body["kind"] = "p+"
        data["bodies"].sort(key=lambda b: b["net"], reverse=order == "VSS first")
    edit_json(folder, "inv", edit)
    line = refused(ring_cli(tmp_path, folder, "p+"), tmp_path)
    assert line == "natep: a p+ ring around inv would join its ports VDD and VSS"


@pytest.mark.parametrize("cell, kind, net", [
    ("nfet", "p+", "B"), ("pfet", "n+", "B"), ("inv", "p+", "VSS"), ("inv", "n+", "VDD"),
])
def test_ring_on_a_body_adds_no_port(cell, kind, net, built, tmp_path):
    print(f"case: {kind} ring around {cell}, tied to its body {net}")
    done = ring_cli(tmp_path, built / cell, kind)
    assert done.returncode == 0, done.stderr
    out = tmp_path / "out"
    name = f"{cell}_gr"
    assert sorted(f.name for f in out.iterdir()) == [f"{name}.gds", f"{name}.json", f"{name}.spice"]

    # Same ports in the JSON and the SPICE
    inner = json.loads((built / cell / f"{cell}.json").read_text())
    record = json.loads((out / f"{name}.json").read_text())
    spice = (out / f"{name}.spice").read_text()
    assert record["kind"] == "ring"
    assert record["ports"] == inner["ports"]
    assert ports_of(spice, name) == ports_of(spice, cell) == inner["ports"]
    assert record["params"] == {"around": str(built / cell), "kind": kind, "net": net}

    # The ring's own tie on the bottom side, no tie left for the other kind
    mine = [b for b in record["bodies"] if b["kind"] == kind]
    assert len(mine) == 1 and mine[0]["net"] == net and mine[0]["tie"]["side"] == "bottom"
    assert all("tie" not in b for b in record["bodies"] if b["kind"] != kind)
    assert {(b["kind"], b["net"]) for b in record["bodies"]} == {(b["kind"], b["net"]) for b in inner["bodies"]}

    # The strap puts the ring and the body's tie on one met1 net
    ring_tie = mine[0]["tie"]["box"]
    body_tie = next(b["tie"]["box"] for b in inner["bodies"] if b["net"] == net)
    points = [((box[0] + box[2]) // 2, (box[1] + box[3]) // 2) for box in (ring_tie, body_tie)]
    assert same_net(out / f"{name}.gds", points)


@pytest.mark.parametrize("cell, kind, extra, port", [
    ("nfet", "n+", [], "VDD"), ("pfet", "p+", [], "VSS"), ("nfet", "n+", ["--net", "VNW"], "VNW"),
])
def test_ring_of_the_other_kind_adds_a_port(cell, kind, extra, port, built, tmp_path):
    print(f"case: {kind} ring around {cell} {' '.join(extra)}")
    done = ring_cli(tmp_path, built / cell, kind, *extra)
    assert done.returncode == 0, done.stderr
    name = f"{cell}_gr"
    inner = json.loads((built / cell / f"{cell}.json").read_text())
    record = json.loads((tmp_path / "out" / f"{name}.json").read_text())
    spice = (tmp_path / "out" / f"{name}.spice").read_text()
    assert record["ports"] == inner["ports"] + [port]
    assert ports_of(spice, name) == inner["ports"] + [port]
    assert record["params"]["net"] == port
    assert [b for b in record["bodies"] if b["kind"] == kind][0]["net"] == port

    # The new port is labelled once, on met1 in the top cell
    ly, top = top_layout(tmp_path / "out" / f"{name}.gds")
    assert [text for text, _ in labels(ly, top, tech)].count(port) == 1


@pytest.mark.parametrize("cell, kind, net, words", [
    ("nfet", "n+", "D", "an n+ ring around nfet would add a port D, which nfet already has"),
    ("inv", "p+", "VDD", "a p+ ring around inv ties its p+ body VSS, not VDD"),
    ("nfet", "n+", "9V", "net '9V' must start with a letter and hold only letters, digits and _"),
])
def test_net_refused(cell, kind, net, words, built, tmp_path):
    print(f"case: {kind} ring around {cell} with --net {net}")
    line = refused(ring_cli(tmp_path, built / cell, kind, "--net", net), tmp_path)
    assert line == f"natep: {words}"


def test_default_net_that_is_a_port_refused(built, tmp_path):
    print("case: n+ ring around an nfet whose ports already hold VDD")
    folder = copy(built, "nfet", tmp_path, "around")

    def edit(data):
        data["ports"][3] = "VDD"
        data["bodies"][0]["net"] = "VDD"
        data["circuit"]["subckts"][0]["ports"][3] = "VDD"
        data["circuit"]["subckts"][0]["devices"][0]["terminals"]["b"] = "VDD"
    edit_json(folder, "nfet", edit)
    line = refused(ring_cli(tmp_path, folder, "n+"), tmp_path)
    assert line == "natep: an n+ ring around nfet would add a port VDD, which nfet already has"


def test_body_without_tie_refused(built, tmp_path):
    print("case: a p+ body with its tie removed from the JSON")
    folder = copy(built, "nfet", tmp_path, "around")
    edit_json(folder, "nfet", lambda d: d["bodies"][0].pop("tie"))
    line = refused(ring_cli(tmp_path, folder, "p+"), tmp_path)
    assert line == "natep: the p+ body B of nfet has no tie for a ring to strap to"


# Rings around rings

def test_ring_around_a_ringed_cell(built, tmp_path):
    print("case: p+ ring around a p+ ringed nfet, then an n+ ring around that, then a p+ ring refused")
    assert ring_cli(tmp_path, built / "nfet", "p+", out="one").returncode == 0
    assert ring_cli(tmp_path, tmp_path / "one", "p+", out="two").returncode == 0
    assert ring_cli(tmp_path, tmp_path / "two", "n+", out="three").returncode == 0
    record = json.loads((tmp_path / "three" / "nfet_gr_gr_gr.json").read_text())
    assert record["ports"] == ["D", "G", "S", "B", "VDD"]

    # The p+ body now lies inside an n+ ring, out of a strap's reach on met1
    line = refused(ring_cli(tmp_path, tmp_path / "three", "p+", out="four"), tmp_path, out="four")
    assert line == "natep: the p+ body B of nfet_gr_gr_gr has no tie for a ring to strap to"

    # The two p+ rings and the body rail are one net
    inner = json.loads((tmp_path / "one" / "nfet_gr.json").read_text())
    two = json.loads((tmp_path / "two" / "nfet_gr_gr.json").read_text())
    boxes = [inner["bodies"][0]["tie"]["box"], two["bodies"][0]["tie"]["box"], [-135, 65, 1295, 545]]
    points = [((b[0] + b[2]) // 2, (b[1] + b[3]) // 2) for b in boxes]
    assert same_net(tmp_path / "three" / "nfet_gr_gr_gr.gds", points)


# Layout

def test_same_parameters_same_gds(built, tmp_path):
    print("case: the same ring built twice")
    for out in ("a", "b"):
        assert ring_cli(tmp_path, built / "inv", "n+", out=out).returncode == 0
    assert (tmp_path / "a" / "inv_gr.gds").read_bytes() == (tmp_path / "b" / "inv_gr.gds").read_bytes()


def test_labels_in_the_top_cell(built, tmp_path):
    print("case: every port labelled on metal in the top cell, no label left in the enclosed cell")
    assert ring_cli(tmp_path, built / "inv", "p+").returncode == 0
    ly, top = top_layout(tmp_path / "out" / "inv_gr.gds")
    texts = labels(ly, top, tech)
    assert {text for text, _ in texts} == {"A", "Y", "VDD", "VSS"}
    assert all(layer in ("met1_label", "met2_label", "met3_label", "met4_label") for _, layer in texts)
    for index in top.called_cells():
        assert labels(ly, ly.cell(index), tech) == []


def expect_file(tmp_path, groups):
    text = "[kinds]\n" + "".join(f'{k} = "{v}"\n' for k, v in KINDS.items())
    for name, (kind, nest) in groups.items():
        text += f'\n[[group]]\nname = "{name}"\nselect = {{kind = "{kind}"}}\nrings = {json.dumps(nest)}\n'
    path = tmp_path / "expect.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell, kinds, device", [
    ("nfet", ["p+"], "NMOS"), ("pfet", ["n+"], "PMOS"), ("nfet", ["p+", "n+"], "NMOS"),
])
def test_ring_is_closed(cell, kinds, device, built, tmp_path):
    print(f"case: natep check rings on {cell} in {' inside '.join(kinds)}")
    around = built / cell
    for i, kind in enumerate(kinds):
        assert ring_cli(tmp_path, around, kind, out=f"r{i}").returncode == 0
        around = tmp_path / f"r{i}"
    gds = next(around.glob("*.gds"))
    found, summary = rings.problems(gds, expect_file(tmp_path, {"core": (device, kinds)}))
    print("\n".join(found) or summary)
    assert found == []
    assert summary.startswith(f"{len(kinds)} closed tap ring")


# Clearance from the enclosed cell

def merged(path, layer):
    ly, top = top_layout(path)
    return kdb.Region(top.begin_shapes_rec(ly.find_layer(*tech.LAYERS[layer]))).merged()


def test_clearance_values():
    print("case: clearance of each kind from the rules")
    rules = tech.RULES
    assert clearance("p+", tech) == IMPLANT_OVER + rules["nsd.2"] == 505
    assert clearance("n+", tech) == WELL_OVER + rules["nwell.2a"] == 1485


@pytest.mark.parametrize("cell, kind, layer, rule", [
    ("nfet", "p+", "psdm", "nsd.2"),
    ("pfet", "n+", "nwell", "nwell.2a"),
])
@pytest.mark.parametrize("shrink, clean", [(0, True), (5, False)])
def test_ring_clears_the_cell(cell, kind, layer, rule, shrink, clean, built, tmp_path, monkeypatch):
    print(f"case: {kind} ring around {cell}, {shrink} nm inside the clearance: {layer} spacing")
    full = clearance(kind, tech)
    monkeypatch.setattr(ringmod, "clearance", lambda k, t: full - shrink)
    ringed = Ringed(around=built / cell, kind=kind)
    ringed.write(str(tmp_path / "out"))
    region = merged(tmp_path / "out" / f"{cell}_gr.gds", layer)
    errors = region.space_check(tech.RULES[rule])
    print(f"{errors.count()} {layer} spacing errors")
    assert errors.is_empty() == clean


# Straps past other nets' met1

# Rotation that turns the bottom side to each side
TURNS = {"bottom": kdb.Trans.R0, "right": kdb.Trans.R90, "top": kdb.Trans.R180, "left": kdb.Trans.R270}


def synthetic(tmp_path, blockers, tie=(0, 1000, 2000, 1480), side="bottom"):
    """Write a cell with a met1 tie rail for body B and met1 of other nets below it, turned to face side."""
    folder = tmp_path / "cell"
    folder.mkdir()
    ly, d = new_layout("cell", tech)
    d.rect("met1", *tie)
    d.rect("li", 0, 0, 170, 170)
    d.rect("met1", 0, 2000, 2000, 2400)
    for box in blockers:
        d.rect("met1", *box)
    turn = TURNS[side]
    d.cell.transform(turn)
    tie = kdb.Box(*tie).transformed(turn)
    write_gds(ly, str(folder / "cell.gds"))
    b = d.bbox()
    circuit = Mos(kind="nfet", name="cell").circuit()
    record = {"name": "cell", "ports": circuit.ports, "bbox_um": [v / 1000 for v in (b.left, b.bottom, b.right, b.top)],
              "bodies": [{"kind": "p+", "net": "B",
                          "tie": {"box": [tie.left, tie.bottom, tie.right, tie.top], "side": side}}],
              "circuit": circuit.to_dict()}
    (folder / "cell.json").write_text(json.dumps(record))
    return folder


@pytest.mark.parametrize("blocker, span", [
    (None, (0, 2000)),
    ((500, 0, 1300, 400), (1440, 2000)),     # right side wider
    ((700, 0, 1500, 400), (0, 560)),         # left side wider
    ((600, 0, 1400, 400), (0, 460)),         # a tie goes to the left
    ((280, 0, 2000, 400), (0, 140)),         # just m1.1 left
])
def test_strap_clears_other_nets(blocker, span, tmp_path):
    print(f"case: strap past met1 at {blocker}")
    folder = synthetic(tmp_path, [blocker] if blocker else [])
    ringed = Ringed(around=folder, kind="p+")
    assert (ringed.strap.left, ringed.strap.right) == span
    assert ringed.strap.top == 1480 and ringed.strap.bottom == ringed.ring_box.bottom
    ringed.write(str(tmp_path / "out"))
    met1 = merged(tmp_path / "out" / "cell_gr.gds", "met1")
    assert met1.space_check(tech.RULES["m1.2"]).is_empty()
    assert met1.width_check(tech.RULES["m1.1"]).is_empty()
    if blocker:
        assert not same_net(tmp_path / "out" / "cell_gr.gds", [(1000, 1200), (blocker[0] + 5, 200)])


@pytest.mark.parametrize("side", list(TURNS))
def test_strap_on_each_side(side, tmp_path):
    print(f"case: strap to a tie on the {side} side, past met1 of another net")
    folder = synthetic(tmp_path, [(500, 0, 1300, 400)], side=side)
    ringed = Ringed(around=folder, kind="p+")
    turn = TURNS[side]
    assert ringed.strap == kdb.Box(1440, -505, 2000, 1480).transformed(turn)
    ringed.write(str(tmp_path / "out"))
    gds = tmp_path / "out" / "cell_gr.gds"
    met1 = merged(gds, "met1")
    assert met1.space_check(tech.RULES["m1.2"]).is_empty()
    assert met1.width_check(tech.RULES["m1.1"]).is_empty()
    points = [turn * kdb.Point(x, y) for x, y in ((1000, -710), (1000, 1200), (900, 200))]
    ring, rail, blocker = ((p.x, p.y) for p in points)
    assert same_net(gds, [ring, rail])
    assert not same_net(gds, [rail, blocker])


@pytest.mark.parametrize("blockers", [
    [(275, 0, 2000, 400)],                          # 135 nm left, under m1.1
    [(0, 0, 2000, 400)],                            # across the whole tie
    [(0, 0, 860, 400), (1140, 0, 2000, 400)],       # 280 nm gap, nothing left after m1.2 on both sides
], ids=["just under m1.1", "across", "gap"])
def test_strap_without_room_refused(blockers, tmp_path):
    print(f"case: strap past met1 at {blockers}")
    folder = synthetic(tmp_path, blockers)
    with pytest.raises(ParamError, match="no met1 path from the p\\+ ring to the tie of B on the bottom of cell"):
        Ringed(around=folder, kind="p+")


def test_strap_notch_refused(tmp_path):
    print("case: a strap that would leave a notch under m1.2 against the tie net's own met1")
    # A stub of the tie net hangs below the rail 40 nm right of the free stretch's end
    folder = synthetic(tmp_path, [(700, 0, 2000, 400), (600, 600, 740, 1000)])
    with pytest.raises(ParamError, match="breaks the met1 spacing rule"):
        Ringed(around=folder, kind="p+")


def test_ring_into_its_own_around_folder_refused(tmp_path):
    around = tmp_path / "pair"
    done = run_natep(["prim", "pair", "--w", "4", "--l", "0.5", "--m", "4", "--netlister", "plain", "-o", str(around)],
                     tmp_path)
    assert done.returncode == 0, done.stderr
    before = sorted(p.name for p in around.iterdir())
    for out in (around, tmp_path / "pair" / ".." / "pair"):
        print(f"case: -o {out}")
        done = run_natep(["prim", "ring", "--around", str(around), "--kind", "p+", "-o", str(out)], tmp_path)
        assert done.returncode == 2
        assert "is the --around folder" in done.stderr and len(done.stderr.splitlines()) == 1
    assert sorted(p.name for p in around.iterdir()) == before
