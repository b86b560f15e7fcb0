"""natep sim --extracted"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, run_natep
from natep.sim import command, config, cost, extracted, report, run
from natep.sim.config import SimError
from test_sim import LIMITS, OP_DECK, arguments, one_line_refusal, output_folder, sim, stand_in, values

SIGNOFF_TIMEOUT = 120

# The stand-in's device behind 2 kOhm of drain wiring, as a flat extraction would give it
EXTRACTED = """\
* dut, written by hand as a stand-in for signoff extract
.subckt dut d g s b
X0 d_1 g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Rw0 d d_1 2000
Cw0 g s 1e-16
.ends dut
"""

ION_DECK = """\
* stand-in bench: on-current of the NMOS fingers of an inverter
Va a 0 {vdd}
Vy y 0 {vdd}
Vd vdd 0 {vdd}
Xdut a y vdd 0 inv_8
.control
op
let id_ua = -1e6 * i(vy)
echo id_ua = $&id_ua
.endc
.end
"""


def project(root: Path, netlist: str | bytes | None = EXTRACTED, age_ns: int = 1_000_000_000,
            schematic: str | None = None) -> Path:
    """Write the stand-in project with block dut, its layout and its extracted netlist age_ns after the layout."""
    stand_in(root, {"op": OP_DECK}, block="dut")
    if schematic is not None:
        (root / "cells" / "dut.spice").write_text(schematic)
    layout = root / "build" / "dut" / "dut.gds"
    layout.parent.mkdir(parents=True)
    layout.write_bytes(b"stand-in layout")
    if netlist is not None:
        path = root / "build" / "extracted" / "dut.spice"
        path.parent.mkdir(parents=True)
        if isinstance(netlist, bytes):
            path.write_bytes(netlist)
        else:
            path.write_text(netlist)
        made = layout.stat().st_mtime_ns
        os.utime(path, ns=(made + age_ns, made + age_ns))
    return root


def load(root: Path) -> extracted.Netlist:
    return extracted.load(config.load(root, "dut"))


def sigma(folder: Path) -> float:
    return float(np.std([float(row["value"]) for row in values(folder)], ddof=1))


# --- runs ---

def test_extracted_netlist_runs_and_is_named(tmp_path):
    root = project(tmp_path)
    schematic = sim(root, "dut", "--corners", "tt", "--jobs", "1")
    assert schematic.returncode == 0, schematic.stderr
    r = sim(root, "dut", "--corners", "tt", "--jobs", "1", "--extracted")
    assert r.returncode == 0, r.stderr
    assert "netlist: extracted build/extracted/dut.spice" in r.stdout

    # Each run names its netlist and keeps its own folder
    folder, schematic_folder = output_folder(r, root), output_folder(schematic, root)
    assert folder.name.endswith("-extracted") and folder != schematic_folder
    assert (folder / "values.csv").read_text().split("\n")[1] == "# netlist: extracted build/extracted/dut.spice"
    assert (schematic_folder / "values.csv").read_text().split("\n")[1] == "# netlist: schematic cells/dut.spice"
    assert "the extracted netlist `build/extracted/dut.spice`" in (folder / "summary.md").read_text()
    assert "--extracted" in (folder / "values.csv").read_text().split("\n")[0]

    # The deck includes the checked copy in place of the schematic, and the drain wiring lowers the current
    deck = (folder / "work" / "tt_op" / "deck.sp").read_text()
    assert f'.include "{folder / "work" / "extracted" / "dut.spice"}"' in deck
    assert "cells/dut.spice" not in deck and "schematics" not in deck
    ours, theirs = float(values(folder)[0]["value"]), float(values(schematic_folder)[0]["value"])
    print(f"  id_ua: extracted {ours:g}, schematic {theirs:g}")
    assert 0.5 * theirs < ours < 0.99 * theirs


def test_signoff_extract_output_keeps_one_draw_per_finger(tmp_path):
    # Build inv_8 as make does, with four fingers a side, and extract it with signoff
    root = tmp_path
    (root / "signoff").mkdir()
    (root / "benches").mkdir()
    (root / "signoff" / "inv_8.limits.toml").write_text(LIMITS)
    (root / "signoff" / "inv_8.toml").write_text(
        'include = "signoff/inv_8.limits.toml"\n\n[library]\ncells = ["inv_8"]\nlayout = "build/{cell}/{cell}.gds"\n'
        'schematic = "build/{cell}/{cell}.spice"\nparasitics = "rc"\n\n'
        '[[bench]]\nname = "ion"\ndeck = "benches/ion.sp"\n')
    (root / "benches" / "ion.sp").write_text(ION_DECK)
    made = run_natep(["prim", "inv", "--wn", "0.84", "--wp", "1.68", "--l", "0.15", "--fingers", "4", "--name",
                      "inv_8", "--netlister", "plain", "-o", "build/inv_8"], cwd=root)
    assert made.returncode == 0, made.stderr
    print("running signoff extract on inv_8", flush=True)
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", "extract", "signoff/inv_8.toml", "inv_8"], cwd=root, capture_output=True,
                          text=True, timeout=SIGNOFF_TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr

    r = sim(root, "inv_8", "--corners", "tt", "--mc", "3", "--jobs", "1", "--extracted")
    assert r.returncode == 0, r.stdout + r.stderr
    folder = output_folder(r, root)
    drawn = [row["value"] for row in values(folder)]
    assert len(set(drawn)) == 3, drawn

    # Every finger is an instance of its own, with neither m nor mult, so it draws its own mismatch
    schematic = (root / "build" / "inv_8" / "inv_8.spice").read_text()
    fingers = sum(int(m) for m in re.findall(r"\bm=(\d+)", schematic))
    copy = (folder / "work" / "extracted" / "inv_8.spice").read_text()
    devices = [line for line in copy.split("\n") if "sky130_fd_pr__" in line]
    print(f"  {fingers} fingers in the schematic, {len(devices)} kit instances extracted")
    assert fingers == 8 and len(devices) == fingers
    assert not [line for line in devices if re.search(r"\b(m|mult)=", line, re.I)]


def test_split_instances_draw_like_the_schematic(tmp_path):
    # m=4 with mult=1 would draw one full value for four copies, twice the sigma of the schematic's mult=4
    many = "* dut with four copies\n.subckt dut d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=1\n.ends dut\n"
    root = project(tmp_path, many, schematic=many.replace("mult=1", "mult=4"))
    schematic = sim(root, "dut", "--corners", "tt", "--mc", "100", "--jobs", "1")
    split = sim(root, "dut", "--corners", "tt", "--mc", "100", "--jobs", "1", "--extracted")
    assert schematic.returncode == 0 and split.returncode == 0, schematic.stderr + split.stderr
    assert "dut/X0: m=4 written as 4 instances" in split.stdout
    ratio = sigma(output_folder(split, root)) / sigma(output_folder(schematic, root))
    print(f"  sigma of the split copies over that of the schematic: {ratio:.2f}")
    assert 0.8 < ratio < 1.25


# --- refusals ---

@pytest.mark.parametrize("netlist, age_ns, said", [
    (None, 1, "no extracted netlist build/extracted/dut.spice"),
    (EXTRACTED, -1_000_000_000, "build/extracted/dut.spice is older than build/dut/dut.gds"),
    (EXTRACTED.replace("d g s b", "d g b s"), 1, "gives dut the ports d g b s, but its schematic cells/dut.spice"),
    (EXTRACTED.replace("dut", "other"), 1, "holds no subcircuit dut"),
    (b"* dut\n.subckt dut d g s b\n\xff\xfe\n.ends dut\n", 1, "is not a text file"),
    (EXTRACTED.replace(".ends dut\n", ""), 1, "subcircuit dut has no .ends"),
    (EXTRACTED + "R9 d 0 1k\n", 1, "lies outside any subcircuit"),
    (EXTRACTED.replace("Rw0", ".include other.spice\nRw0"), 1, ".include is not taken"),
    (EXTRACTED.replace("l=0.15", "l=0.15 m=2.5"), 1, "m=2.5 of X0 is not a whole number"),
    (EXTRACTED.replace("l=0.15", "l=0.15 m={n}"), 1, "m={n} of X0 is not a whole number"),
    (EXTRACTED.replace("l=0.15", "l=0.15 m=4 mult=2"), 1, "has mult=2 and m=4"),
])
def test_bad_extracted_netlist_is_refused(tmp_path, netlist, age_ns, said):
    root = project(tmp_path, netlist, age_ns)
    assert said in one_line_refusal(sim(root, "dut", "--extracted"))
    assert not (root / "build" / "sim").exists(), "a refusal must leave no run folder"


def test_block_without_its_own_cell_is_refused(tmp_path):
    root = stand_in(tmp_path, {"op": OP_DECK})
    assert "needs a cell standin in [library] cells" in one_line_refusal(sim(root, "standin", "--extracted"))
    assert not (root / "build").exists()


# --- limits, in the process ---

def test_layout_of_the_same_age_is_taken(tmp_path):
    assert load(project(tmp_path / "same", age_ns=0)).kind == "extracted"
    with pytest.raises(SimError, match="is older than"):
        load(project(tmp_path / "older", age_ns=-1))


def test_missing_layout_is_refused(tmp_path):
    root = project(tmp_path)
    (root / "build" / "dut" / "dut.gds").unlink()
    with pytest.raises(SimError, match="layout build/dut/dut.gds is missing"):
        load(root)


def test_most_copies(tmp_path):
    most = extracted.MOST_COPIES
    netlist = load(project(tmp_path / "most", EXTRACTED.replace("l=0.15", f"l=0.15 m={most}")))
    assert netlist.split == (("dut/X0", most),)
    with pytest.raises(SimError, match="is not a whole number"):
        load(project(tmp_path / "over", EXTRACTED.replace("l=0.15", f"l=0.15 m={most + 1}")))


@pytest.mark.parametrize("given, written", [
    ("X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2",
     ["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "X1_m2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]),
    ("X1 d g s b sky130_fd_pr__nfet_01v8 w='0.42' l='0.15' M = '2'",
     ["X1 d g s b sky130_fd_pr__nfet_01v8 w='0.42' l='0.15'", "X1_m2 d g s b sky130_fd_pr__nfet_01v8 w='0.42' l='0.15'"]),
    ("X1 d g s b half w=1 mult=3 m=2", ["X1 d g s b half w=1 mult=3", "X1_m2 d g s b half w=1 mult=3"]),
    ("X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 $ two fingers",
     ["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "X1_m2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]),
    ("X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1",
     ["X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1"]),
])
def test_instances_are_split_per_copy(tmp_path, given, written):
    half = ".subckt half d g s b w=1\nX0 d g s b sky130_fd_pr__nfet_01v8 w=w l=0.15\n.ends half\n"
    text = half + EXTRACTED.replace("Rw0", f"{given}\nRw0")
    lines = load(project(tmp_path, text)).text.split("\n")
    start = lines.index(given.replace(" = ", "=")) if len(written) == 1 else lines.index(written[0])
    assert lines[start:start + len(written)] == written


@pytest.mark.parametrize("text, said", [
    (EXTRACTED.replace("Rw0", "X1_m2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                              "X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2\nRw0"), "two elements named X1_m2"),
    (EXTRACTED.replace("l=0.15", "l=0.15 mult=2"), "has mult=2 and m=1"),
    (EXTRACTED.replace("l=0.15", "l=0.15 m=inf"), "m=inf of X0 is not a whole number"),
    (EXTRACTED.replace("l=0.15", "l=0.15 m=0"), "m=0 of X0 is not a whole number from 1 to"),
    ("+ w=1\n" + EXTRACTED, "line 1: a continuation with no line before it"),
    (EXTRACTED.replace("Rw0", ".subckt inner a b\nRw0"), ".subckt inside .subckt dut"),
    (EXTRACTED.replace("Rw0", ".option scale=1e-6\nRw0"), ".option is not taken"),
    (EXTRACTED.replace(".ends dut", ".ends other"), ".ends other closes no open subcircuit"),
    (EXTRACTED + EXTRACTED, "subcircuit dut is defined twice"),
])
def test_garbled_lines_are_refused(tmp_path, text, said):
    with pytest.raises(SimError, match=re.escape(said)):
        load(project(tmp_path, text))


def test_subcircuit_of_another_schematic_is_refused(tmp_path):
    root = project(tmp_path, ".subckt pair a b\n.ends pair\n" + EXTRACTED)
    (root / "cells" / "pair.spice").write_text(".subckt pair a b\n.ends pair\n")
    toml = root / "signoff" / "dut.toml"
    toml.write_text(toml.read_text().replace('cells = ["dut"]', 'cells = ["dut", "pair"]'))
    with pytest.raises(SimError, match="both define pair"):
        load(root)


def test_values_file_without_its_netlist_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("# generated by natep sim (natep/sim/report.py): natep sim x\ncorner,temp,sample,bench,figure,"
                    "value,status\n")
    with pytest.raises(ValueError, match="does not name its netlist"):
        report.read_values(path)


def test_extracted_runs_get_their_own_limit_and_no_estimate(tmp_path, monkeypatch):
    # Record the limit that each process is given, and run nothing
    limits = []

    def stub(job, base_seed, progress, limit_per_run):
        limits.append(limit_per_run)
        return run.Outcome(job, run.parse("", job, base_seed, "not run"), 0.0, "not run")

    monkeypatch.setattr(command, "run_job", stub)
    root = project(tmp_path)
    command.execute(arguments("dut", corners="tt"), root)
    command.execute(arguments("dut", corners="tt", extracted=True), root)
    assert limits == [run.SECONDS_PER_RUN_LIMIT, run.EXTRACTED_SECONDS_PER_RUN_LIMIT]
    assert cost.estimate("noc", "tran") == 10.9 and cost.estimate("noc", "tran", "extracted") == 22.3


def test_a_bench_without_a_measured_time_prints_unknown(tmp_path, monkeypatch, capsys):
    def stub(job, base_seed, progress, limit_per_run):
        return run.Outcome(job, run.parse("", job, base_seed, "not run"), 0.0, "not run")

    monkeypatch.setattr(command, "run_job", stub)
    root = project(tmp_path)
    for extracted in (False, True):
        command.execute(arguments("dut", corners="tt", extracted=extracted), root)
        shown = capsys.readouterr().out
        print(shown)
        assert "core-minutes unknown" in shown and "(estimated unknown)" in shown
        assert "0.0 core-minutes" not in shown and "estimated 0.0" not in shown


@pytest.mark.parametrize("seconds, shown", [(None, "unknown"), (22.3, "0.4"), (600.0, "10.0")])
def test_minutes_as_printed(seconds, shown):
    assert cost.minutes(seconds) == shown


# --- wiring capacitance of an extracted netlist ---

WIRED = """* wired
.subckt noc A Y VDD VSS
C0 A__a_1 VSS 2e-15
C1 A__a_2 VDD 1e-15
C2 A__a_1 Y__b_3 0.5e-15
C3 Y__b_3 Y__b_4 9e-15
c4 VSS Y__b_4 3e-15
R0 A__a_1 A__a_2 10
.ends
"""


def test_wiring_capacitance_splits_supply_and_coupling():
    found = extracted.wiring_capacitance(WIRED, "wired")
    print(found)
    assert found == {"a": {"supply": pytest.approx(3e-15), "coupling": pytest.approx(0.5e-15)},
                     "y": {"supply": pytest.approx(3e-15), "coupling": pytest.approx(0.5e-15)}}


@pytest.mark.parametrize("line", ["C9 A__a_1 VSS", "C9 A__a_1 VSS 2fF", "C9 A__a_1 VSS -1e-15", "C9 A__a_1 VSS nan"])
def test_wiring_capacitance_refuses_a_garbled_capacitor(line):
    with pytest.raises(SimError, match="C9"):
        extracted.wiring_capacitance(WIRED.replace(".ends", f"{line}\n.ends"), "wired")


def test_wiring_script_names_a_net_without_wiring(tmp_path):
    (tmp_path / "x.spice").write_text(WIRED)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noc" / "wiring_caps.py"), "--extracted",
                           str(tmp_path / "x.spice")], capture_output=True, text=True, timeout=60, cwd=ROOT)
    print(done.stderr)
    assert done.returncode != 0 and "no wiring on PA1" in done.stderr
