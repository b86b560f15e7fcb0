"""NOC layout generator"""

from __future__ import annotations

import klayout.db as kdb
import pytest

from natep.blocks.noc import Noc
from natep.check import layout as check
from natep.layout.draw import new_layout, write_gds
from natep.layout.ring import draw_ring
from natep.prim.inverter import Inverter
from natep.tech import sky130 as tech

PORTS = Noc.ports
BALANCE = 0.05


def build(tmp_path, name="noc.gds", **kw):
    ly, d = Noc(**kw).layout()
    path = tmp_path / name
    write_gds(ly, str(path))
    return path, ly, d


@pytest.fixture(scope="module")
def noc(tmp_path_factory):
    print("drawing the NOC", flush=True)
    return build(tmp_path_factory.mktemp("noc"))


def edited(tmp_path, source, edit, name="edited.gds"):
    """Write a copy of a GDS after edit(layout, top) has changed it."""
    ly = kdb.Layout()
    ly.read(str(source))
    edit(ly, ly.top_cells()[0])
    path = tmp_path / name
    ly.write(str(path))
    return path


def add_label(layer, text, x=0, y=0, child=False):
    def edit(ly, top):
        cell = ly.cell(next(iter(top.each_child_cell()))) if child else top
        cell.shapes(ly.layer(*tech.LAYERS[layer])).insert(kdb.Text(text, kdb.Trans(x, y)))
    return edit


# Port labels

def test_every_port_labelled_once(noc):
    problems = check.port_problems(noc[0], PORTS, tech)
    print(problems or "every port labelled once, no other label")
    assert problems == []


@pytest.mark.parametrize("case, edit, expected", [
    ("a port twice", add_label("met2_label", "CLK", 100, 100), "port CLK is labelled 2 times"),
    ("a stray label", add_label("met1_label", "FB_A", 100, 100), "label FB_A in the top cell is not a port"),
    ("a label in a subcell", add_label("met1_label", "A", 0, 0, child=True), "label A on met1_label in subcell"),
])
def test_port_label_faults_found(case, edit, expected, noc, tmp_path):
    problems = check.port_problems(edited(tmp_path, noc[0], edit), PORTS, tech)
    print(f"{case}: {problems}")
    assert any(p.startswith(expected) for p in problems)


def test_missing_port_found(noc, tmp_path):
    def drop_en(ly, top):
        layer = ly.layer(*tech.LAYERS["met3_label"])
        for shape in list(top.shapes(layer).each()):
            if shape.is_text() and shape.text_string == "EN":
                top.shapes(layer).erase(shape)
    problems = check.port_problems(edited(tmp_path, noc[0], drop_en), PORTS, tech)
    print(problems)
    assert "port EN is labelled 0 times in the top cell" in problems


@pytest.mark.parametrize("case", ["missing", "truncated", "text"])
def test_unreadable_gds_refused(case, noc, tmp_path):
    path = tmp_path / "bad.gds"
    if case == "truncated":
        path.write_bytes(noc[0].read_bytes()[:2000])
    elif case == "text":
        path.write_text("not a layout\n")
    with pytest.raises(check.LayoutError) as e:
        check.port_problems(path, PORTS, tech)
    print(f"{case}: {e.value}")


# CLK and CLKB wiring

def test_clk_and_clkb_wiring_equal(noc):
    lengths = check.wiring_um(noc[0], ["CLK", "CLKB"], tech)
    print(f"CLK {lengths['CLK']:.3f} um, CLKB {lengths['CLKB']:.3f} um")
    assert check.mismatch(lengths, "CLK", "CLKB") <= BALANCE


@pytest.mark.parametrize("a, b, ok", [(100.0, 104.9, True), (104.9, 100.0, True), (100.0, 105.4, False),
                                      (105.4, 100.0, False)])
def test_balance_limit(a, b, ok):
    assert (check.mismatch({"CLK": a, "CLKB": b}, "CLK", "CLKB") <= BALANCE) is ok


def test_lengthened_clk_found(noc, tmp_path):
    """Add 10% of met2 to the CLK wire at its pin and expect the balance to fail."""
    _, _, d = noc
    side = d.meta["side"]
    x, y0, y1 = side.out
    x_top, y_top = d.meta["at"]((x, (y0 + y1) // 2), True)
    extra = int(0.1 * check.wiring_um(noc[0], ["CLK"], tech)["CLK"] * 1000) // 5 * 5

    def lengthen(ly, top):
        top.shapes(ly.layer(*tech.LAYERS["met2"])).insert(kdb.Box(x_top - 100, y_top - 200, x_top + extra, y_top + 200))
    lengths = check.wiring_um(edited(tmp_path, noc[0], lengthen), ["CLK", "CLKB"], tech)
    print(lengths)
    assert check.mismatch(lengths, "CLK", "CLKB") > BALANCE


def test_unlabelled_net_refused(noc):
    with pytest.raises(check.LayoutError, match="no net labelled FB_A"):
        check.wiring_um(noc[0], ["FB_A"], tech)


def tiny(tmp_path, draw, name="tiny.gds"):
    """Write a one-cell layout that draw(d) fills."""
    ly, d = new_layout("tiny", tech)
    draw(d)
    path = tmp_path / name
    write_gds(ly, str(path))
    return path


def test_wire_length_is_half_the_perimeter(tmp_path):
    print("case: one met2 wire 10 um by 0.3 um labelled CLK")

    def wire(d):
        d.rect("met2", 0, 0, 10000, 300)
        d.label("met2_label", "CLK", 5000, 150)
    lengths = check.wiring_um(tiny(tmp_path, wire), ["CLK"], tech)
    print(lengths)
    assert lengths["CLK"] == pytest.approx(10.3, abs=1e-9)


@pytest.mark.parametrize("a, b", [(100.0, 105.2), (105.2, 100.0)])
def test_mismatch_is_over_the_longer(a, b):
    # Over the shorter net this pair gives 0.052 and fails the balance
    value = check.mismatch({"CLK": a, "CLKB": b}, "CLK", "CLKB")
    print(f"CLK {a} um, CLKB {b} um: mismatch {value:.4f}")
    assert value == pytest.approx(5.2 / 105.2, abs=1e-12)
    assert round(value, 4) == 0.0494 and value <= BALANCE


@pytest.mark.parametrize("case", ["label without metal", "label on a flat met2 box"])
def test_label_without_wiring_refused(case, tmp_path):
    print(f"case: {case}")

    def draw(d):
        d.rect("met2", 0, 0, 10000, 300)
        d.label("met2_label", "CLKB", 5000, 150)
        if case == "label on a flat met2 box":
            d.cell.shapes(d.layer("met2")).insert(kdb.Box(0, 2000, 10000, 2000))
        d.label("met2_label", "CLK", 5000, 2000)
    with pytest.raises(check.LayoutError, match="no net labelled CLK$") as e:
        check.wiring_um(tiny(tmp_path, draw), ["CLKB", "CLK"], tech)
    print(e.value)


@pytest.mark.parametrize("a, b, empty", [(0.0, 100.0, "CLK"), (100.0, 0.0, "CLKB")])
def test_mismatch_of_a_net_without_length_refused(a, b, empty):
    with pytest.raises(check.LayoutError, match=f"net {empty} has no wiring") as e:
        check.mismatch({"CLK": a, "CLKB": b}, "CLK", "CLKB")
    print(e.value)


# Guard rings

def ring_points(d):
    """Return (name, ring point, body point) for every ring of both sides."""
    side, at = d.meta["side"], d.meta["at"]
    out = []
    for mirror, label in ((False, "B"), (True, "A")):
        for group, ring in side.rings:
            body = "VSS" if ring.kind == "p+" else "VDD"
            rx, ry = at((ring.side_x("left"), (ring.inner.bottom + ring.inner.top) // 2), mirror)
            bx, by = at(side.rails[group][body], mirror)
            out.append((f"{group} {ring.kind} of side {label}", ("met1", rx, ry), ("met1", bx, by)))
    return out


def test_rings_tie_to_the_body_they_enclose(noc):
    rings = ring_points(noc[2])
    problems = check.ring_problems(noc[0], rings, tech)
    print(f"{len(rings)} rings checked: {problems or 'each on the net of its body'}")
    assert len(rings) == 8 and problems == []


def test_ring_on_the_wrong_net_found(tmp_path):
    """Draw a p+ ring around an inverter and tie it to VDD, which its NMOS body is not."""
    inv = Inverter(name="inv_rung")
    ly, d = inv.layout()
    box = d.cell.bbox()
    ring = draw_ring(d, box.enlarged(600), "p+", "VSS")
    y_vdd = sum(d.meta["tap_p"]) // 2
    d.rect("met1", ring.inner.left - 100, y_vdd - 240, d.meta["x_left"] + 100, y_vdd + 240)
    path = tmp_path / "rung.gds"
    write_gds(ly, str(path))
    y_vss = sum(d.meta["tap_n"]) // 2
    problems = check.ring_problems(path, [("p+", ("met1", ring.side_x("left"), 0), ("met1", 0, y_vss))], tech)
    print(problems)
    assert problems == ["ring p+ is on net VDD, its body on VSS"]


@pytest.mark.parametrize("ring_label, body_label, expected", [
    ("", "", "ring r is on net (unlabelled), its body on (unlabelled)"),
    ("", "VSS", "ring r is on net (unlabelled), its body on VSS"),
    ("VSS", "", "ring r is on net VSS, its body on (unlabelled)"),
    ("VSS", "VSS", None),
], ids=["joined unlabelled", "ring unlabelled", "body unlabelled", "joined VSS"])
def test_unlabelled_ring_net_found(ring_label, body_label, expected, tmp_path):
    print(f"case: ring labelled {ring_label or 'nothing'}, body labelled {body_label or 'nothing'}")

    # Draw the ring side and the body rail on met1, joined when they carry the same label
    def draw(d):
        d.rect("met1", 0, 0, 500, 5000)
        d.rect("met1", 2000, 0, 4000, 500)
        if ring_label == body_label:
            d.rect("met1", 0, 0, 4000, 500)
        if ring_label:
            d.label("met1_label", ring_label, 250, 2500)
        if body_label:
            d.label("met1_label", body_label, 3000, 250)
    problems = check.ring_problems(tiny(tmp_path, draw), [("r", ("met1", 250, 4000), ("met1", 3500, 250))], tech)
    print(problems or "ring on the net of its body")
    assert problems == ([expected] if expected else [])


# Sizes at the parameter limits

@pytest.mark.parametrize("kw", [{"delay_stages": 2}, {"delay_stages": 16}, {"drive": 1}, {"drive": 32},
                                {"delay_stages": 2, "drive": 1}, {"delay_stages": 16, "drive": 32},
                                {"delay_l": 0.15}, {"delay_wn": 2.0, "delay_wp": 4.0}])
def test_limits_draw(kw, tmp_path):
    path, _, d = build(tmp_path, **kw)
    print(f"{kw}: {d.cell.bbox().width() / 1000:.2f} by {d.cell.bbox().height() / 1000:.2f} um")
    assert check.port_problems(path, PORTS, tech) == []
    assert check.mismatch(check.wiring_um(path, ["CLK", "CLKB"], tech), "CLK", "CLKB") <= BALANCE
    assert check.ring_problems(path, ring_points(d), tech) == []


def test_same_parameters_same_bytes(tmp_path):
    first, _, _ = build(tmp_path, "a.gds")
    second, _, _ = build(tmp_path, "b.gds")
    assert first.read_bytes() == second.read_bytes()
