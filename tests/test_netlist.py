"""Plain netlister."""

from __future__ import annotations

import copy
import re

import pytest

from conftest import read_spice
from natep import tech as techs
from natep.circuit import Device, Instance, Subckt, from_dict
from natep.netlist import plain
from natep.prim.inverter import Inverter
from natep.prim.nand import Nand

SKY = techs.get("sky130")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def mos(name, kind, d, g, s, b, w, l, m=1):
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, {"w": w, "l": l, "m": m})


def inv_subckt(name="inv", m=1) -> Subckt:
    s = Subckt(name, ["A", "Y", "VDD", "VSS"])
    s.add(mos("MN", "nfet", "Y", "A", "VSS", "VSS", 0.42, 0.15, m))
    s.add(mos("MP", "pfet", "Y", "A", "VDD", "VDD", 0.84, 0.15, m))
    return s


def hierarchy() -> Subckt:
    """Build top over buf and inv, with buf over two inv, so that inv is used at two levels."""
    inv = inv_subckt()
    buf = Subckt("buf", ["A", "Y", "VDD", "VSS"])
    buf.add(Instance("I0", inv, {"A": "A", "Y": "mid", "VDD": "VDD", "VSS": "VSS"}))
    buf.add(Instance("I1", inv, {"A": "mid", "Y": "Y", "VDD": "VDD", "VSS": "VSS"}))
    top = Subckt("top", ["IN", "OUT", "VDD", "VSS"])
    top.add(Instance("B0", buf, {"A": "IN", "Y": "x", "VDD": "VDD", "VSS": "VSS"}))
    top.add(Instance("I2", inv, {"A": "x", "Y": "OUT", "VDD": "VDD", "VSS": "VSS"}))
    top.add(mos("MC", "nfet", "VSS", "OUT", "VSS", "VSS", 1.0, 1.0, 4))
    return top


def expected(top: Subckt) -> dict:
    """Return what read_spice must give for top, from the Subckt objects."""
    out = {}
    for s in top.children() + [top]:
        devs = {}
        for d in s.devices:
            p = {k: float(v) for k, v in d.params.items()}
            p["mult"] = float(d.params["m"])
            devs[d.name] = (SKY.MODELS[d.kind], tuple(d.terminals[t] for t in ("d", "g", "s", "b")), p)
        insts = {i.name: (i.subckt.name, tuple(i.conns[p] for p in i.subckt.ports)) for i in s.instances}
        out[s.name] = {"ports": list(s.ports), "devices": devs, "instances": insts}
    return out


def kit_device_lines(text: str) -> list[str]:
    return [l for l in text.splitlines() if l.startswith("X") and " sky130_fd_pr__" in l]


# Tests

def test_one_device_line_exact():
    d = mos("M1", "nfet", "Y", "A", "VSS", "VSS", 0.42, 0.15, 2)
    assert plain.device_line(d, SKY) == f"XM1 Y A VSS VSS {NFET} w=0.42 l=0.15 m=2 mult=2"


def test_one_subckt_exact():
    text = plain.netlist(inv_subckt(m=3), SKY)
    assert text == (
        "* inv: written by natep.netlist.plain\n"
        ".subckt inv A Y VDD VSS\n"
        f"XMN Y A VSS VSS {NFET} w=0.42 l=0.15 m=3 mult=3\n"
        f"XMP Y A VDD VDD {PFET} w=0.84 l=0.15 m=3 mult=3\n"
        ".ends inv\n"
    )


def test_hierarchy_children_before_parents():
    text = plain.netlist(hierarchy(), SKY)
    heads = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert heads == ["inv", "buf", "top"]
    # Check that every call follows its subckt
    defined: set[str] = set()
    for line in text.splitlines():
        if line.startswith(".subckt"):
            defined.add(line.split()[1])
        elif line.startswith("X") and " sky130_fd_pr__" not in line:
            assert line.split()[-1] in defined, f"{line} comes before its subckt"


@pytest.mark.parametrize("cell", [
    Inverter(fingers=1), Inverter(wn=0.84, wp=1.68, fingers=4), Inverter(fingers=32),
    Nand(inputs=2), Nand(inputs=3, wn=1.26),
], ids=["inv_f1", "inv_f4", "inv_f32", "nand2", "nand3"])
def test_mult_equals_m_on_every_kit_device(cell):
    lines = kit_device_lines(cell.spice())
    assert lines, "no kit device written"
    for line in lines:
        m = re.search(r"\bm=(\S+)", line)
        mult = re.search(r"\bmult=(\S+)", line)
        assert m and mult, f"m or mult missing: {line}"
        assert m.group(1) == mult.group(1), f"mult differs from m: {line}"


def test_mult_equals_m_in_hierarchy():
    text = plain.netlist(hierarchy(), SKY)
    lines = kit_device_lines(text)
    assert len(lines) == 3  # inv's two devices once, and MC
    assert any("m=4 mult=4" in l for l in lines)
    for line in lines:
        assert re.search(r"\bm=(\S+)", line).group(1) == re.search(r"\bmult=(\S+)", line).group(1)


@pytest.mark.parametrize("build", [
    hierarchy, lambda: inv_subckt(m=2), lambda: Inverter(fingers=4).circuit(),
    lambda: Nand(inputs=2).circuit(), lambda: Nand(inputs=3).circuit(),
], ids=["hierarchy", "inv_m2", "Inverter_f4", "Nand2", "Nand3"])
def test_parse_back_matches_subckt(build):
    top = build()
    assert read_spice(plain.netlist(top, SKY)) == expected(top)


def test_round_trip_through_dict():
    top = hierarchy()
    again = from_dict(copy.deepcopy(top.to_dict()))
    assert plain.netlist(again, SKY) == plain.netlist(top, SKY)


def _garbles() -> dict:
    good = hierarchy().to_dict()
    cases = {}

    def case(name, fn):
        d = copy.deepcopy(good)
        fn(d)
        cases[name] = d

    cases["empty"] = {}
    cases["a list"] = [good]
    case("no top", lambda d: d.pop("top"))
    case("top not described", lambda d: d.update(top="nowhere"))
    case("subckts not a list", lambda d: d.update(subckts=7))
    case("subckt without ports", lambda d: d["subckts"][0].pop("ports"))
    case("device without params", lambda d: d["subckts"][0]["devices"][0].pop("params"))
    case("device without w", lambda d: d["subckts"][0]["devices"][0]["params"].pop("w"))
    case("terminal missing", lambda d: d["subckts"][0]["devices"][0]["terminals"].pop("b"))
    case("terminals a list", lambda d: d["subckts"][0]["devices"][0].update(terminals=["Y", "A", "VSS", "VSS"]))
    case("unknown device kind", lambda d: d["subckts"][0]["devices"][0].update(kind="bjt"))
    case("m not whole", lambda d: d["subckts"][0]["devices"][0]["params"].update(m=1.5))
    case("w not a number", lambda d: d["subckts"][0]["devices"][0]["params"].update(w="wide"))
    case("instance of an unknown subckt", lambda d: d["subckts"][1]["instances"][0].update(subckt="nowhere"))
    case("children after parents", lambda d: d["subckts"].reverse())
    case("instance connection missing", lambda d: d["subckts"][1]["instances"][0]["conns"].pop("A"))
    case("two elements of one name", lambda d: d["subckts"][0]["devices"][1].update(name="MN"))
    return cases


@pytest.mark.parametrize("name", list(_garbles()))
def test_garbled_dict_raises_value_error(name):
    with pytest.raises(ValueError):
        from_dict(_garbles()[name])
