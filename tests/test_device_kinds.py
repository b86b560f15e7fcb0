"""Resistor, MiM and PNP device records and their netlists."""

from __future__ import annotations

import pytest

from conftest import read_spice
from natep import tech as techs
from natep.circuit import Device, Subckt, from_dict
from natep.netlist import plain
from natep.prim.cell import body_nets

SKY = techs.get("sky130")


def res(name, r0, r1, b, w=0.35, l=10.0, m=1):
    return Device(name, "res", {"r0": r0, "r1": r1, "b": b}, {"w": w, "l": l, "m": m})


def mim(name, top, bottom, w=5.0, l=4.0):
    return Device(name, "mim", {"c0": top, "c1": bottom}, {"w": w, "l": l, "m": 1})


def pnp(name, c, b, e, m=1):
    return Device(name, "pnp", {"c": c, "b": b, "e": e}, {"m": m})


def three() -> Subckt:
    s = Subckt("three", ["A", "B", "SUB", "TOP", "E"])
    s.add(res("R1", "A", "mid", "SUB", w=1.41, l=5.0))
    s.add(res("R2", "mid", "B", "SUB", w=1.41, l=5.0, m=2))
    s.add(mim("C1", "TOP", "B"))
    s.add(pnp("Q1", "SUB", "SUB", "E", m=8))
    return s


# Device records

def test_terminals_in_kit_order():
    # A JSON file sorts the terminals; the record puts them back in the kit's order
    print("terminal order after a sorted JSON round trip")
    back = from_dict(three().to_dict())
    kinds = {d.name: list(d.terminals) for d in back.devices}
    assert kinds == {"R1": ["r0", "r1", "b"], "R2": ["r0", "r1", "b"], "C1": ["c0", "c1"], "Q1": ["c", "b", "e"]}


@pytest.mark.parametrize("kind, terminals, params, says", [
    ("res", {"r0": "A", "r1": "B"}, {"w": 0.35, "l": 1.0, "m": 1}, "terminals"),
    ("res", {"r0": "A", "r1": "B", "b": "S"}, {"l": 1.0, "m": 1}, "for w"),
    ("res", {"r0": "A", "r1": "B", "b": "S"}, {"w": 0.35, "l": -1.0, "m": 1}, "for l"),
    ("mim", {"c0": "A", "c1": "B"}, {"w": 5.0, "l": 5.0, "m": 2}, "repeat the device"),
    ("mim", {"c0": "A", "c1": "B", "b": "S"}, {"w": 5.0, "l": 5.0, "m": 1}, "terminals"),
    ("pnp", {"c": "A", "b": "B", "e": "E"}, {"m": 0}, "for m"),
    ("pnp", {"c": "A", "b": "B", "e": "E"}, {"m": 1.5}, "whole number"),
    ("npn", {"c": "A", "b": "B", "e": "E"}, {"m": 1}, "unknown device kind"),
])
def test_bad_device_refused(kind, terminals, params, says):
    with pytest.raises(ValueError, match=says) as refused:
        Device("X1", kind, terminals, params)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("w, model", [(0.35, "sky130_fd_pr__res_xhigh_po_0p35"), (0.69, "sky130_fd_pr__res_xhigh_po_0p69"),
                                      (1.41, "sky130_fd_pr__res_xhigh_po_1p41"), (2.85, "sky130_fd_pr__res_xhigh_po_2p85"),
                                      (5.73, "sky130_fd_pr__res_xhigh_po_5p73")])
def test_resistor_model_of_each_width(w, model):
    assert SKY.model("res", {"w": w, "l": 1.0, "m": 1}) == model


@pytest.mark.parametrize("w", [0.36, 0.5, 1.4, 6.0])
def test_resistor_width_off_the_list_refused(w):
    with pytest.raises(ValueError, match="no model of width") as refused:
        SKY.model("res", {"w": w, "l": 1.0, "m": 1})
    print(f"refused: {refused.value}")


# Netlists

def test_plain_lines():
    lines = [line for line in plain.netlist(three(), SKY).splitlines() if line.startswith("X")]
    print("\n".join(lines))
    assert lines == [
        "XR1 A mid SUB sky130_fd_pr__res_xhigh_po_1p41 l=5 m=1 mult=1",
        "XR2 mid B SUB sky130_fd_pr__res_xhigh_po_1p41 l=5 m=2 mult=2",
        "XC1 TOP B sky130_fd_pr__cap_mim_m3_1 w=5 l=4",
        "XQ1 SUB SUB E sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8",
    ]


def test_plain_reads_back():
    parsed = read_spice(plain.netlist(three(), SKY))["three"]["devices"]
    assert parsed["R2"] == ("sky130_fd_pr__res_xhigh_po_1p41", ("mid", "B", "SUB"), {"l": 5.0, "m": 2.0, "mult": 2.0})
    assert parsed["Q1"] == ("sky130_fd_pr__pnp_05v5_W3p40L3p40", ("SUB", "SUB", "E"), {"m": 8.0, "mult": 8.0})


def test_hdl21_as_plain():
    from natep.netlist import NetlisterError, choose

    try:
        netlister = choose("hdl21")
    except NetlisterError as error:
        pytest.fail(f"Hdl21 cannot run: {error}", pytrace=False)
    ours = read_spice(netlister.netlist(three(), SKY))
    print(f"netlister: {netlister.label}")
    assert ours == read_spice(plain.netlist(three(), SKY))


def test_ngspice_reads_the_three(tmp_path):
    import subprocess

    # Check only that the kit takes every line; the benches read the values
    deck = tmp_path / "three.sp"
    lib = SKY.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck.write_text(f"* three kit devices\n.lib {lib} tt\n" + plain.netlist(three(), SKY)
                    + "X1 a 0 0 top e three\nVA a 0 0.1\nVT top 0 0\nIE 0 e 1u\n.op\n.control\nrun\n"
                    + "print i(VA)\n.endc\n.end\n")
    print(f"running ngspice on {deck}")
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "i(va)" in run.stdout.lower()


# Bodies

def test_bodies_of_resistor_and_pnp():
    s = Subckt("b", ["A", "B", "SUB", "W", "E"])
    s.add(res("R1", "A", "B", "SUB"))
    s.add(pnp("Q1", "W", "SUB", "E"))
    s.add(mim("C1", "A", "B"))
    # The resistor's substrate and the pnp's collector are p+ ties; the pnp's base is not a body
    assert body_nets(s) == [("p+", "SUB"), ("p+", "W")]


def test_mim_alone_has_no_body():
    s = Subckt("c", ["TOP", "BOT"])
    s.add(mim("C1", "TOP", "BOT"))
    assert body_nets(s) == []
