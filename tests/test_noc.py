"""NOC block: parameters, circuit and the natep block command"""

from __future__ import annotations

import json
import tomllib

import pytest

from conftest import ROOT, refused, run_natep
from natep.blocks import Noc
from natep.blocks.noc import drive_for
from natep.cli import si_number
from natep.netlist import plain


def instances(noc: Noc) -> dict:
    return {i.name: i for i in noc.circuit().instances}


def test_user_line_builds_the_default_block(tmp_path):
    out = tmp_path / "noc"
    r = run_natep(["block", "noc", "--fclk", "20e6", "--cload", "1p", "--delay-stages", "4",
                   "--netlister", "plain", "-o", str(out)], cwd=tmp_path)
    print(r.stdout, r.stderr)
    assert r.returncode == 0, r.stderr
    assert sorted(p.name for p in out.iterdir()) == ["noc.gds", "noc.json", "noc.spice"]
    assert (out / "noc.spice").read_text() == plain.netlist(Noc(delay_stages=4, drive=8).circuit())
    record = json.loads((out / "noc.json").read_text())
    assert record["params"]["drive"] == 8
    assert record["ports"] == ["CLKIN", "EN", "CLK", "CLKB", "VDD", "VSS"]
    x0, y0, x1, y1 = record["bbox_um"]
    assert x1 - x0 > 20 and y1 - y0 > 20, "the block is not drawn"

    # --drive 8 instead of --cload gives the same files
    again = tmp_path / "again"
    r = run_natep(["block", "noc", "--drive", "8", "--netlister", "plain", "-o", str(again)], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    for name in ("noc.gds", "noc.spice", "noc.json"):
        assert (out / name).read_bytes() == (again / name).read_bytes(), name


def test_python_call_as_in_the_readme(tmp_path):
    from natep import blocks, prim  # noqa: F401

    noc = blocks.Noc(delay_stages=4, drive=8)
    noc.gds(str(tmp_path / "noc.gds"))
    assert (tmp_path / "noc.gds").stat().st_size > 0


@pytest.mark.parametrize("cload, drive", [(1e-12, 8), (0.125e-12, 1), (0.126e-12, 2), (4e-12, 32), (0.5e-12, 4)])
def test_drive_from_load(cload, drive):
    assert drive_for(cload) == drive


@pytest.mark.parametrize("cload", [4.01e-12, 0.0, -1e-12])
def test_load_past_the_driver_refused(cload):
    refused(drive_for, cload_f=cload)


@pytest.mark.parametrize("kw", [
    {"delay_stages": 3}, {"delay_stages": 18}, {"delay_stages": 0},
    {"drive": 0}, {"drive": 33},
    {"fclk": 25.1e6}, {"fclk": 0}, {"fclk": "fast"},
    {"delay_l": 0.14}, {"delay_l": 1.095}, {"delay_wn": 0.41},
    {"tech": "nokit"},
])
def test_bad_parameters_refused(kw):
    print(refused(Noc, **kw))


@pytest.mark.parametrize("args", [
    ["--delay-stages", "5"], ["--cload", "5p"], ["--cload", "1x"], ["--fclk", "30meg"], ["--drive", "0"], ["--kit", "nokit"],
])
def test_cli_refusal_is_one_line(tmp_path, args):
    r = run_natep(["block", "noc", *args, "--netlister", "plain", "-o", str(tmp_path / "out")], cwd=tmp_path)
    print(r.stderr.strip())
    assert r.returncode == 2
    assert len(r.stderr.splitlines()) == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, value", [("1p", 1e-12), ("20e6", 20e6), ("20meg", 20e6), ("250f", 250e-15), ("0.5pF", 0.5e-12)])
def test_si_numbers(text, value):
    assert si_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1x", "", "p", "1pp", "1e", "one"])
def test_garbled_numbers_refused(text):
    import argparse

    with pytest.raises(argparse.ArgumentTypeError):
        si_number(text)


def test_en_reaches_the_nands_only_through_the_synchroniser():
    inst = instances(Noc())
    users = [(name, pin) for name, i in inst.items() for pin, net in i.conns.items() if net == "EN"]
    assert users == [("SYNC", "EN")]
    assert inst["SYNC"].conns["CLK"] == "CLKINB"
    assert inst["IN"].conns == {"A": "CLKIN", "Y": "CLKINB", "VDD": "VDD", "VSS": "VSS"}
    for side in "AB":
        assert inst[f"NAND_{side}"].conns["A"] == "ENS"


def test_cross_coupled_sides():
    inst = instances(Noc(delay_stages=6))
    # each NAND takes the other side's chain output on its late input
    assert inst["NAND_A"].conns["B"] == "CLKIN" and inst["NAND_A"].conns["C"] == "FB_B"
    assert inst["NAND_B"].conns["B"] == "CLKINB" and inst["NAND_B"].conns["C"] == "FB_A"
    for side, out in (("A", "CLK"), ("B", "CLKB")):
        # follow the chain from the NAND to the phase: an even chain, then three driver stages
        net, stages = f"N{side}", []
        while net != out:
            nxt = [i for i in inst.values() if i.conns.get("A") == net and "Y" in i.conns and i.subckt.ports[:2] == ["A", "Y"]]
            assert len(nxt) == 1, f"{net} drives {len(nxt)} inverters"
            stages.append(nxt[0].subckt.name)
            net = nxt[0].conns["Y"]
        assert stages == ["noc_delay"] * 6 + ["noc_drv1", "noc_drv2", "noc_drv3"]


def test_only_kit_transistors():
    noc = Noc()
    top = noc.circuit()
    kinds = {d.kind for s in top.children() + [top] for d in s.devices}
    assert kinds == {"nfet", "pfet"}
    assert top.devices == []
    spice = noc.spice()
    assert not [l for l in spice.splitlines() if l[:1].upper() in "RCLVIEGFHB" and not l.startswith("*")]


def test_driver_taper_follows_drive():
    sizes = {}
    for drive in (1, 8, 32):
        parts = Noc(drive=drive).parts()
        sizes[drive] = (parts["drv2"].fingers, parts["drv3"].fingers)
    assert sizes == {1: (1, 1), 8: (2, 8), 32: (8, 32)}


def test_committed_benches_match_their_generator():
    import subprocess
    import sys

    gen = ROOT / "benches" / "noc" / "make_noc.py"
    for deck, args in (("tran.sp", []), ("disable.sp", ["--disable"])):
        made = subprocess.run([sys.executable, str(gen), *args], capture_output=True, text=True, check=True).stdout
        assert made == (ROOT / "benches" / "noc" / deck).read_text(), f"{deck} differs from make_noc.py"


def test_signoff_runs_the_extracted_block_with_klu():
    print("a tran run of the extracted block takes five times as long without KLU")
    cfg = tomllib.loads((ROOT / "signoff" / "noc.toml").read_text())
    assert "klu" in cfg["spice"]["options"].split()
