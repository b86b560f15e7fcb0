"""Multiplier on kit devices in ngspice"""

from __future__ import annotations

import os
import re
import subprocess

import pytest

from conftest import kit_mos
from natep import tech as techs
from natep.circuit import Device, Instance, Subckt
from natep.netlist import plain

SKY = techs.get("sky130")
LIBRARY = SKY.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"

# The kit's nfet_01v8 is itself a subcircuit, so m works only while ngspice honours m on an
# instance line. These drain currents (tt, 27 C, w 1 um, l 0.15 um, VGS = VDS = 1.8 V) were
# seen outside the project before the test existed.
ONE_DEVICE_A = 0.476e-3
FOUR_DEVICES_A = 1.902e-3
TOLERANCE = 0.01


def nfet(name: str, m: int) -> Device:
    return Device(name, "nfet", {"d": "D", "g": "G", "s": "VSS", "b": "VSS"}, {"w": 1.0, "l": 0.15, "m": m})


def bench_circuit() -> Subckt:
    ports = ["D", "G", "VSS"]
    single = Subckt("single", ports)
    single.add(nfet("M1", 1))
    multiplied = Subckt("multiplied", ports)
    multiplied.add(nfet("M1", 4))
    repeated = Subckt("repeated", ports)
    for index in range(4):
        repeated.add(nfet(f"M{index}", 1))

    top = Subckt("multiplier", ["D_SINGLE", "D_MULTIPLIED", "D_REPEATED", "G", "VSS"])
    for cell, drain in ((single, "D_SINGLE"), (multiplied, "D_MULTIPLIED"), (repeated, "D_REPEATED")):
        top.add(Instance(cell.name, cell, {"D": drain, "G": "G", "VSS": "VSS"}))
    return top


def deck() -> str:
    return "\n".join([
        "* multiplier of kit devices, from the plain netlister",
        kit_mos("tt"),
        ".option temp=27",
        plain.netlist(bench_circuit(), SKY),
        "Xbench d_single d_multiplied d_repeated g 0 multiplier",
        "Vg g 0 1.8",
        "Vsingle d_single 0 1.8",
        "Vmultiplied d_multiplied 0 1.8",
        "Vrepeated d_repeated 0 1.8",
        ".control",
        "set num_threads=1",
        "op",
        "let single = -i(vsingle)",
        "let multiplied = -i(vmultiplied)",
        "let repeated = -i(vrepeated)",
        "echo single = $&single",
        "echo multiplied = $&multiplied",
        "echo repeated = $&repeated",
        ".endc",
        ".end",
    ]) + "\n"


def currents(output: str) -> dict[str, float]:
    found = dict(re.findall(r"^(single|multiplied|repeated) = (\S+)$", output, re.M))
    if sorted(found) != ["multiplied", "repeated", "single"]:
        raise ValueError(f"ngspice printed {sorted(found)} of the three currents")
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def measured(tmp_path_factory) -> dict[str, float]:
    assert LIBRARY.is_file(), f"the kit's model library is missing: {LIBRARY}"
    folder = tmp_path_factory.mktemp("multiplier")
    (folder / "multiplier.sp").write_text(deck())
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", "multiplier.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    print("multiplier currents:", currents(run.stdout))
    return currents(run.stdout)


def test_netlister_writes_m_and_mult():
    text = plain.netlist(bench_circuit(), SKY)
    assert "XM1 D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4" in text


def test_one_device(measured):
    assert measured["single"] == pytest.approx(ONE_DEVICE_A, rel=TOLERANCE)


def test_m4_equals_the_current_seen(measured):
    assert measured["multiplied"] == pytest.approx(FOUR_DEVICES_A, rel=TOLERANCE)


def test_m4_equals_four_repeated_instances(measured):
    assert measured["multiplied"] == pytest.approx(measured["repeated"], rel=TOLERANCE)


def test_m4_is_four_times_one_device(measured):
    # short-channel devices in parallel add up exactly: a dropped m reads 4 times low
    assert measured["multiplied"] == pytest.approx(4 * measured["single"], rel=TOLERANCE)


@pytest.mark.parametrize("output", [
    "",
    "single = 4.7e-04\nmultiplied = 1.9e-03\n",
    "single = 4.7e-04\nmultiplied = 1.9e-03\nrepeated = nan-ish\n",
])
def test_missing_or_garbled_output_refused(output):
    with pytest.raises(ValueError):
        currents(output)
