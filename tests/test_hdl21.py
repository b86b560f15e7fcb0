"""Hdl21 netlister."""

from __future__ import annotations

import json
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, kit_mos, made_cell, makefile_cells, natep_env, read_spice, run_natep, tree
from natep import cli
from natep import tech as techs
from natep.circuit import Device, Instance, Subckt
from natep.netlist import NetlisterError, choose, hdl21, plain

SKY = techs.get("sky130")
KIT = SKY.kit_dir() / "libs.tech" / "combined"
FAULTS = ROOT / "tests" / "faults"
LABEL = "hdl21 7.0.0 / sky130-hdl21 7.0.0"
EMIT = ["-m", "natep.netlist.hdl21_emit"]
NGSPICE_ENV = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}


def mos(name, kind, d, g, s, b, w, l, m=1, **extra) -> Device:
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, {"w": w, "l": l, "m": m, **extra})


def makefile_cell(name: str):
    """Build a cell of the Makefile in Python, from the arguments that make gives natep prim."""
    args = cli.parser().parse_args(["prim", *makefile_cells()[name], "--name", name, "-o", "unused"])
    return cli._cell(args)


def noc_circuit() -> Subckt:
    from natep.blocks.noc import Noc

    return Noc().circuit()


@pytest.fixture(scope="module")
def netlister():
    """Return the hdl21 netlister, which fails every test that uses it when the venv cannot run."""
    try:
        chosen = choose("hdl21")
    except NetlisterError as error:
        cause = str(error)
    else:
        print(f"netlister: {chosen.label}")
        return chosen

    # Fail outside the except clause, so that pytest prints the one line alone
    pytest.fail(f"Hdl21 cannot run: {cause}", pytrace=False)


def summary(parsed: dict) -> str:
    devices = sum(len(s["devices"]) for s in parsed.values())
    instances = sum(len(s["instances"]) for s in parsed.values())
    return f"{len(parsed)} subckts, {devices} kit devices, {instances} instances"


def test_reader_refuses_an_unparsed_line():
    with pytest.raises(AssertionError):
        read_spice(".subckt a X\nR1 X 0 1k\n.ends\n")


def test_reader_refuses_mult_unlike_m():
    with pytest.raises(AssertionError):
        read_spice(".subckt a D\nXM1 D D 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=1\n.ends\n")


# Equivalence with the plain netlister

@pytest.mark.parametrize("name", list(makefile_cells()) + ["noc"])
def test_same_circuit_as_plain(name, netlister):
    # Read the netlist that make wrote through Hdl21, which the sign-off judges, in place of running
    # the emitter again
    folder = made_cell(ROOT / "build" / ("noc" if name == "noc" else f"prims/{name}"), name)
    assert json.loads((folder / f"{name}.json").read_text())["netlister"] == netlister.label
    top = circuit_of(name)
    ours = read_spice((folder / f"{name}.spice").read_text())
    theirs = read_spice(plain.netlist(top, SKY))
    print(f"{name}: {summary(ours)} through hdl21, {summary(theirs)} through plain")
    assert ours.keys() == theirs.keys()
    for subckt in theirs:
        assert ours[subckt] == theirs[subckt], f"{name}: subckt {subckt} differs"


def test_hierarchy_and_extra_parameters_as_plain(netlister):
    inv = Subckt("inv", ["A", "Y", "VDD", "VSS"])
    inv.add(mos("MN", "nfet", "Y", "A", "VSS", "VSS", 0.42, 0.15, 3, nf=1))
    inv.add(mos("MP", "pfet", "Y", "A", "VDD", "VDD", 0.84, 0.15, 3, **{"as": 0.2}))
    top = Subckt("top", ["IN", "OUT", "VDD", "VSS"])
    top.add(Instance("I0", inv, {"A": "IN", "Y": "mid", "VDD": "VDD", "VSS": "VSS"}))
    top.add(Instance("I1", inv, {"A": "mid", "Y": "OUT", "VDD": "VDD", "VSS": "VSS"}))
    top.add(mos("MC", "nfet", "VSS", "OUT", "VSS", "VSS", 1.0, 1.0, 4))
    ours = read_spice(netlister.netlist(top, SKY))
    assert ours == read_spice(plain.netlist(top, SKY))
    assert ours["inv"]["devices"]["MP"][2] == {"w": 0.84, "l": 0.15, "as": 0.2, "m": 3, "mult": 3}


def test_parameter_unknown_to_hdl21_refused(netlister):
    top = Subckt("odd", ["D"])
    top.add(mos("M1", "nfet", "D", "D", "D", "D", 1.0, 0.15, bend=2))
    with pytest.raises(NetlisterError) as error:
        netlister.netlist(top, SKY)
    print(error.value)
    assert "bend" in str(error.value) and "\n" not in str(error.value)


def test_other_kit_refused(netlister):
    class NoKit:
        NAME = "nokit"

    with pytest.raises(NetlisterError, match="nokit"):
        netlister.netlist(makefile_cell("inv_1").circuit(), NoKit)


# Hdl21's SPICE in ngspice

def supply_current(spice: str, tmp_path: Path, label: str) -> float:
    """Return the supply current of inv_8 at half supply, with the kit's combined library."""
    folder = tmp_path / label
    folder.mkdir()
    deck = "\n".join([
        f"* inv_8 at half supply, netlist from {label}",
        kit_mos("tt"),
        ".temp 27",
        spice,
        "Xdut in out vdd 0 inv_8",
        "Vdd vdd 0 1.8",
        "Vin in 0 0.9",
        ".control",
        "set num_threads=1",
        "op",
        "let supply = -i(vdd)",
        "print supply",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=NGSPICE_ENV,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = re.findall(r"^supply = (\S+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout[-2000:]
    return float(found[0])


def test_ngspice_runs_hdl21_spice_as_plain(netlister, tmp_path):
    cell = makefile_cell("inv_8")
    assert cell.circuit().ports == ["A", "Y", "VDD", "VSS"]
    ours = supply_current(netlister.netlist(cell.circuit(), SKY), tmp_path, "hdl21")
    theirs = supply_current(plain.netlist(cell.circuit(), SKY), tmp_path, "plain")
    print(f"inv_8 supply current at 0.9 V: {ours:.6e} A through hdl21, {theirs:.6e} A through plain")
    assert ours > 1e-5, "inv_8 draws almost no current at half supply"
    assert ours == pytest.approx(theirs, rel=1e-6)


# The emitter

def run_emit(stdin: str, *args: str) -> subprocess.CompletedProcess:
    python = hdl21.venv() / "bin" / "python"
    return subprocess.run([str(python), *EMIT, *args], input=stdin, capture_output=True, text=True,
                          env=natep_env(), timeout=300)


GARBLED = {
    "empty": "",
    "not JSON": "* a SPICE file\n.subckt inv A Y\n",
    "truncated": makefile_cell("inv_1").circuit().to_json()[:-40],
    "a list": "[]",
    "no subckts": json.dumps({"top": "inv"}),
    "unknown kind": json.dumps({"top": "t", "subckts": [{"name": "t", "ports": ["A"], "instances": [], "devices": [
        {"name": "Q1", "kind": "npn", "terminals": {"c": "A", "b": "A", "e": "A"}, "params": {}}]}]}),
    "negative w": makefile_cell("inv_1").circuit().to_json().replace('"w": 0.42', '"w": -0.42'),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_emit_refuses_garbled_input(case, netlister):
    run = run_emit(GARBLED[case])
    print(f"{case}: status {run.returncode}, {run.stderr.strip()}")
    assert run.returncode != 0
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert run.stdout == ""


def test_emit_refuses_arguments(netlister):
    run = run_emit("", "--spice")
    assert run.returncode != 0 and len(run.stderr.splitlines()) == 1, run.stderr


def test_emit_takes_good_input(netlister):
    run = run_emit(makefile_cell("inv_1").circuit().to_json())
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith(f"* inv_1: written by natep.netlist.hdl21 through {LABEL}\n")


# Choosing a netlister

def broken_venvs(tmp_path: Path) -> dict[str, Path]:
    """Return Hdl21 venvs that cannot run: none at all, a python that fails, a python without hdl21."""
    venvs = {"missing": tmp_path / "missing"}
    for name, body in (("fails", "exit 1"), ("no hdl21", f'exec "{sys.executable}" "$@"')):
        python = tmp_path / name.replace(" ", "_") / "bin" / "python"
        python.parent.mkdir(parents=True)
        python.write_text(f"#!/bin/sh\n{body}\n")
        python.chmod(0o755)
        venvs[name] = python.parents[1]
    return venvs


def test_labels(netlister):
    assert netlister.label == LABEL
    assert choose("plain").label == "plain" == plain.NETLISTER
    assert choose("auto").label == LABEL


def test_unknown_mode_refused():
    with pytest.raises(NetlisterError) as error:
        choose("hdl")
    assert isinstance(error.value, ValueError) and "\n" not in str(error.value)


@pytest.mark.parametrize("broken", ["missing", "fails", "no hdl21"])
def test_broken_venv(broken, tmp_path, monkeypatch):
    monkeypatch.setenv(hdl21.VENV_VARIABLE, str(broken_venvs(tmp_path)[broken]))
    with pytest.raises(NetlisterError) as error:
        choose("hdl21")
    reason = str(error.value)
    print(f"{broken}: {reason}")
    assert reason and "\n" not in reason
    assert choose("auto").label == f"plain (hdl21 unavailable: {reason})"
    assert choose("plain").label == "plain"


# The natep command

COMMANDS = {
    "inv_1": ["prim", *makefile_cells()["inv_1"], "--name", "inv_1"],
    "noc": ["block", "noc", "--name", "noc"],
}


def circuit_of(name: str) -> Subckt:
    return noc_circuit() if name == "noc" else makefile_cell(name).circuit()


@pytest.mark.parametrize("name", list(COMMANDS))
def test_cli_hdl21_broken_venv(name, tmp_path):
    venv = broken_venvs(tmp_path / "venvs")["fails"]
    run = run_natep(COMMANDS[name] + ["--netlister", "hdl21", "-o", str(tmp_path / "out")], cwd=tmp_path,
                    env=natep_env(**{hdl21.VENV_VARIABLE: str(venv)}))
    print(f"{name}: {run.stderr.strip()}")
    assert run.returncode == 2, run.stderr
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert not (tmp_path / "out").exists() or tree(tmp_path / "out") == []


@pytest.mark.parametrize("name", list(COMMANDS))
def test_cli_auto_broken_venv_writes_plain(name, tmp_path):
    venv = broken_venvs(tmp_path / "venvs")["fails"]
    out = tmp_path / "out"
    run = run_natep(COMMANDS[name] + ["--netlister", "auto", "-o", str(out)], cwd=tmp_path,
                    env=natep_env(**{hdl21.VENV_VARIABLE: str(venv)}))
    assert run.returncode == 0, run.stderr
    label = json.loads((out / f"{name}.json").read_text())["netlister"]
    print(f"{name}, auto with a broken venv: {label}")
    assert label.startswith("plain (hdl21 unavailable: ")
    assert f"netlister: {label}" in run.stdout.splitlines()
    assert (out / f"{name}.spice").read_text() == plain.netlist(circuit_of(name), SKY)


@pytest.mark.parametrize("name", list(COMMANDS))
def test_cli_hdl21_writes_hdl21(name, netlister, tmp_path):
    out = tmp_path / "out"
    run = run_natep(COMMANDS[name] + ["--netlister", "hdl21", "-o", str(out)], cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    assert json.loads((out / f"{name}.json").read_text())["netlister"] == LABEL
    assert f"netlister: {LABEL}" in run.stdout.splitlines()
    assert (out / f"{name}.spice").read_text() == netlister.netlist(circuit_of(name), SKY)


# Mismatch of an m=4 pair (DR5)

SAMPLES = 30
TOLERANCE = 0.25
PAIR = {"w": 4.0, "l": 0.5, "m": 4}

# The header of the sign-off's decks at tt, with mismatch on
TT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]

# nfet_01v8 draws one threshold shift for each instance, scaled by 1/sqrt(l*w*mult) and then by a
# geometry factor, and has no other mismatch term.
KIT_DRAW = "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
KIT_DELVTO = "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"

PAIR_CODE = """
import sys
from natep import tech
from natep.circuit import Device, Subckt
from natep.netlist import plain
pair = Subckt("pair", ["G1", "G2", "VSS"])
for name, gate in (("M1", "G1"), ("M2", "G2")):
    pair.add(Device(name, "nfet", {"d": gate, "g": gate, "s": "VSS", "b": "VSS"}, %r))
sys.stdout.write(plain.netlist(pair, tech.get("sky130")))
""" % PAIR


def kit_offset_sigma(w: float, l: float, mult: int) -> float:
    """Return the offset sigma of two diode-connected nfet_01v8 from the kit's own mismatch terms."""
    fet = (KIT / "continuous" / "models_fet.spice").read_text()
    start = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s", fet, re.M)
    assert start, "the kit has no subckt sky130_fd_pr__nfet_01v8"
    body = fet[start.start():fet.index("\n.ends", start.start())]
    assert KIT_DRAW in body and KIT_DELVTO in body, "the kit's mismatch of nfet_01v8 is no longer the one derived here"
    assert body.count("MC_MM_SWITCH") == 2, "nfet_01v8 has a mismatch term not derived here"

    found = re.search(r"^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)",
                      (KIT / "continuous" / "models_global.spice").read_text(), re.M)
    assert found, "the kit gives no sw_mm_vth0_sky130_fd_pr__nfet_01v8"
    one = float(found.group(1)) / math.sqrt(l * w * mult)
    one *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return math.sqrt(2) * one


def mismatch_deck(pair_spice: str) -> str:
    lines = [
        "* offset of an nfet pair, w 4 l 0.5 m 4, at tt with mismatch",
        ".param MC_MM_SWITCH=1",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *[f".include {KIT / name}" for name in TT_FILES],
        ".temp 27",
        pair_spice,
        "Xdut g1 g2 0 pair",
        "I1 0 g1 10u",
        "I2 0 g2 10u",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "let sample = 1",
        f"while sample <= {SAMPLES}",
        "setseed $&sample",
        "alterparam mismatch_factor=1",
        "reset",
        "op",
        "let offset = v(g1) - v(g2)",
        "echo sample $&sample",
        "print offset",
        "let sample = sample + 1",
        "end",
        # Repeat the first sample, which must give the same offset
        "setseed 1",
        "alterparam mismatch_factor=1",
        "reset",
        "op",
        "let offset = v(g1) - v(g2)",
        "echo repeat of sample 1",
        "print offset",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_offsets(output: str) -> tuple[list[float], float]:
    """Return the offsets of samples 1 .. SAMPLES and of the repeat, in V, refusing a missing or garbled one."""
    found = re.findall(r"^sample (\d+)\noffset = (\S+)$", output, re.M)
    if [int(number) for number, _ in found] != list(range(1, SAMPLES + 1)):
        raise ValueError(f"ngspice printed samples {[number for number, _ in found]}, not 1 .. {SAMPLES}")
    repeat = re.findall(r"^repeat of sample 1\noffset = (\S+)$", output, re.M)
    if len(repeat) != 1:
        raise ValueError("ngspice printed no repeat of sample 1")
    try:
        values = [float(value) for _, value in found] + [float(repeat[0])]
    except ValueError:
        raise ValueError("ngspice printed an offset that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError("ngspice printed an offset that is not finite")
    return values[:-1], values[-1]


def check_sigma(measured: float, expected: float) -> None:
    ratio = measured / expected
    if not 1 - TOLERANCE <= ratio <= 1 + TOLERANCE:
        raise AssertionError(f"offset sigma {measured * 1e3:.3f} mV is {ratio:.2f} times the kit's "
                             f"{expected * 1e3:.3f} mV, outside {TOLERANCE:.0%}")


def measure_pair(natep_root: Path, folder: Path) -> tuple[str, float]:
    """Netlist the pair with the natep at natep_root and return its SPICE and offset sigma."""
    # Start in natep_root, because python -c puts its folder ahead of PYTHONPATH
    made = subprocess.run([sys.executable, "-c", PAIR_CODE], cwd=natep_root, env=natep_env(natep_root),
                          capture_output=True, text=True, timeout=60)
    assert made.returncode == 0, made.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair.sp").write_text(mismatch_deck(made.stdout))
    print(f"running ngspice on {folder / 'pair.sp'}")
    run = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, env=NGSPICE_ENV, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    offsets, repeat = read_offsets(run.stdout)
    assert repeat == offsets[0], f"sample 1 gave {offsets[0]} and then {repeat}"
    sigma = statistics.stdev(offsets)
    print(f"offset sigma over {SAMPLES} samples: {sigma * 1e3:.3f} mV")
    return made.stdout, sigma


def test_kit_offset_sigma_by_hand():
    # 3.356 mV / sqrt(0.5 * 4 * 4) * 1.12 * 1.02625 * 1.027 = 1.401 mV for one device, times sqrt(2)
    assert kit_offset_sigma(4.0, 0.5, 4) == pytest.approx(1.981e-3, rel=1e-3)


def test_pair_offset_sigma_meets_kit(tmp_path):
    spice, sigma = measure_pair(ROOT, tmp_path)
    assert spice.count("m=4 mult=4") == 2
    check_sigma(sigma, kit_offset_sigma(PAIR["w"], PAIR["l"], PAIR["m"]))


def test_pair_offset_sigma_with_mult_one_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "natep", copy / "natep", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(FAULTS / "mult_one.patch")],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    spice, sigma = measure_pair(copy, tmp_path / "run")
    assert spice.count("m=4 mult=1") == 2, "the patch did not reach the netlist"
    with pytest.raises(AssertionError) as failed:
        check_sigma(sigma, kit_offset_sigma(PAIR["w"], PAIR["l"], PAIR["m"]))
    print(f"with mult=1: {failed.value}")


@pytest.mark.parametrize("ratio, passes", [
    (1 + TOLERANCE + 1e-6, False), (1 + TOLERANCE - 1e-6, True),
    (1 - TOLERANCE - 1e-6, False), (1 - TOLERANCE + 1e-6, True),
    (float("nan"), False),
])
def test_sigma_bound(ratio, passes):
    expected = 1.981e-3
    if passes:
        check_sigma(ratio * expected, expected)
    else:
        with pytest.raises(AssertionError):
            check_sigma(ratio * expected, expected)


def _offsets_text(count: int = SAMPLES, value: str = "-3.706282866e-03", repeat: bool = True) -> str:
    text = "".join(f"sample {index}\noffset = {value}\n" for index in range(1, count + 1))
    return text + (f"repeat of sample 1\noffset = {value}\n" if repeat else "")


def test_offsets_read():
    offsets, repeat = read_offsets(_offsets_text())
    assert len(offsets) == SAMPLES and repeat == offsets[0] == -3.706282866e-03


@pytest.mark.parametrize("output", [
    "", _offsets_text(SAMPLES - 1), _offsets_text(repeat=False), _offsets_text(value="nan"),
    _offsets_text(value="-3.7e-03x"), _offsets_text() + "sample 31\noffset = 0\n",
], ids=["empty", "one missing", "no repeat", "nan", "garbled", "one more"])
def test_offsets_missing_or_garbled_refused(output):
    with pytest.raises(ValueError):
        read_offsets(output)
