"""natep sim"""

from __future__ import annotations

import argparse
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT, made_cell, run_natep
from natep.sim import command, config, deck, report
from natep.sim.config import SimError
from natep.sim.run import Job, Row, parse

SIGNOFF_TIMEOUT = 600
NATEP_TIMEOUT = 600

LIMITS = """\
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"
"""

DUT = """\
.subckt dut d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
.ends dut
"""

# Drain current of one small device, which mismatch moves by several percent
OP_DECK = """\
* stand-in bench: drain current of one device
Vd d 0 {vdd}
Vg g 0 {vdd}
Xdut d g 0 0 dut
.control
op
let id_ua = -1e6 * i(vd)
echo id_ua = $&id_ua
.endc
.end
"""

# The crossing at 197 uA lies inside the spread of the samples, so it fails on some of them
GUARDED_DECK = """\
* stand-in bench: gate voltage at a drain current near the largest, guarded
Vd d 0 {vdd}
Vg g 0 0
Xdut d g 0 0 dut
.control
dc Vg 0 1.8 0.01
let vg_at = -1
meas dc vg_at when i(vd)=-197e-6
if vg_at < 0
  echo no crossing: vg_at not measured
  quit 1
end
echo vg_at = $&vg_at
let id_ua = -1e6 * i(vd)[180]
echo id_ua = $&id_ua
.endc
.end
"""

BARE_DECK = """\
* stand-in bench: gate voltage at a drain current near the largest, unguarded
Vd d 0 {vdd}
Vg g 0 0
Xdut d g 0 0 dut
.control
dc Vg 0 1.8 0.01
meas dc vg_at when i(vd)=-197e-6
echo vg_at = $&vg_at
.endc
.end
"""

# Under 170 uA the bench kills its own ngspice, or sleeps past the limit
TRAP_DECK = """\
* stand-in bench: ngspice stops at a low drain current
Vd d 0 {{vdd}}
Vg g 0 {{vdd}}
Xdut d g 0 0 dut
.control
op
let id_ua = -1e6 * i(vd)
if id_ua < 170
  shell {action}
end
echo id_ua = $&id_ua
.endc
.end
"""

KILL_NGSPICE = """\
import os, signal
pid = os.getppid()
while pid > 1:
    if open(f"/proc/{pid}/comm").read().strip() == "ngspice":
        os.kill(pid, signal.SIGKILL)
        break
    pid = int(open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[1])
"""


def stand_in(root: Path, benches: dict[str, str], block: str = "standin", extra: str = "") -> Path:
    """Write a small project with one device as its cell and the given bench decks."""
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "benches").mkdir(exist_ok=True)
    (root / "cells").mkdir(exist_ok=True)
    (root / "signoff" / f"{block}.limits.toml").write_text(LIMITS)
    (root / "cells" / "dut.spice").write_text(DUT)
    text = f'include = "signoff/{block}.limits.toml"\n\n[library]\ncells = ["dut"]\nschematic = "cells/{{cell}}.spice"\n'
    for name, body in benches.items():
        (root / "benches" / f"{name}.sp").write_text(body)
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n'
    (root / "signoff" / f"{block}.toml").write_text(text + extra)
    return root


def sim(root: Path, *args: str, timeout: float = NATEP_TIMEOUT) -> subprocess.CompletedProcess:
    print(f"running natep sim {' '.join(args)} in {root}", flush=True)
    begun = time.monotonic()
    r = run_natep(["sim", *args], cwd=root, timeout=timeout)
    print(f"  status {r.returncode} after {time.monotonic() - begun:.1f} s", flush=True)
    return r


def output_folder(r: subprocess.CompletedProcess, root: Path) -> Path:
    found = re.search(r"^output: (.+)$", r.stdout, re.M)
    assert found, f"no output folder in:\n{r.stdout}\n{r.stderr}"
    return root / found[1]


def values(folder: Path) -> list[dict]:
    return report.read_values(folder / "values.csv")


def one_line_refusal(r: subprocess.CompletedProcess) -> str:
    assert r.returncode == 2, f"status {r.returncode}\n{r.stdout}\n{r.stderr}"
    lines = r.stderr.strip().split("\n")
    assert len(lines) == 1 and lines[0], f"not one line: {r.stderr!r}"
    assert "runs done" not in r.stdout, "something ran before the refusal"
    return lines[0]


def arguments(block: str, **given) -> argparse.Namespace:
    defaults = dict(corners=None, temps=None, mc=0, seed=1, jobs=1, bench=None, extracted=False)
    return argparse.Namespace(block=block, **{**defaults, **given})


# --- against signoff, on the NOC ---

@pytest.fixture(scope="module")
def noc_copy(tmp_path_factory) -> Path:
    """A copy of the NOC's sign-off files with its schematic made as the Makefile makes it."""
    copy = tmp_path_factory.mktemp("noc")
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    shutil.copytree(ROOT / "benches" / "noc", copy / "benches" / "noc", ignore=shutil.ignore_patterns("__pycache__"))
    makefile = (ROOT / "Makefile").read_text()
    noc_args = shlex.split(re.search(r"^NOC_ARGS\s*:=\s*(.+)$", makefile, re.M)[1])
    recipe = re.search(r"^\t\$\(NATEP\) block \$\(NOC_ARGS\)(.*)-o build/noc\s*$", makefile, re.M)
    assert recipe, "the Makefile's recipe for build/noc has changed; update this test"
    # The benches' post scripts run .venv/bin/python and import natep; point both at this checkout
    python = copy / ".venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text(f'#!/bin/sh\nPYTHONPATH="{ROOT}" exec "{sys.executable}" "$@"\n')
    python.chmod(0o755)

    # Copy the blocks that make built, the size corners too, because natep sim reads every cell of
    # the library
    assert noc_args[0] == "noc", noc_args
    (copy / "build").mkdir()
    for name in ["noc", *re.search(r"^NOC_SIZES\s*:=\s*(.+)$", makefile, re.M)[1].split()]:
        print(f"copying build/{name} into {copy}", flush=True)
        shutil.copytree(made_cell(ROOT / "build" / name, name), copy / "build" / name)
    return copy


def test_nominal_matches_signoff_at_ss(noc_copy):
    # Run signoff at ss, 125 C, without mismatch
    print("running signoff sim at ss, 125 C", flush=True)
    begun = time.monotonic()
    done = subprocess.run(["signoff", "sim", "signoff/noc.toml", "tran", "--corner", "ss", "--schematic",
                           "--samples", "0", "--at", "temp=125", "-j", "2"],
                          cwd=noc_copy, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT)
    print(f"  status {done.returncode} after {time.monotonic() - begun:.1f} s", flush=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    theirs = {}
    for line in (noc_copy / "build/signoff/noc.sim.tran/spec/values.csv").read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        if where == "ss temp=125.0":
            theirs[row] = float(value)
    assert "gap_clk_clkb" in theirs, theirs

    # The loop reaches 125 C after a run at 27 C, so the temperature is set inside the process
    r = sim(noc_copy, "noc", "--corners", "ss", "--temps", "27,125", "--bench", "tran", "--jobs", "1")
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    ours = {row["figure"]: float(row["value"]) for row in values(output_folder(r, noc_copy)) if row["temp"] == "125"}
    compared = 0
    for figure in ("gap_clk_clkb", "gap_clkb_clk", "duty_clk", "duty_clkb", "rise_clk", "fall_clk", "rise_clkb",
                   "fall_clkb", "idd_avg"):
        if figure in theirs:
            print(f"  {figure}: natep sim {ours[figure]:g}, signoff {theirs[figure]:g}")
            assert ours[figure] == pytest.approx(theirs[figure], rel=0.01), figure
            compared += 1
    assert compared >= 1


def test_mismatch_samples_match_signoff_samples(noc_copy):
    # signoff draws sample k with .option seed=k, natep sim with setseed SEED + k, so --seed 0 lines them up
    print("running signoff sim with 2 samples at ss, 125 C", flush=True)
    begun = time.monotonic()
    done = subprocess.run(["signoff", "sim", "signoff/noc.toml", "disable", "--corner", "ss", "--schematic",
                           "--samples", "2", "--at", "temp=125", "-j", "2"],
                          cwd=noc_copy, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT)
    print(f"  status {done.returncode} after {time.monotonic() - begun:.1f} s", flush=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    theirs = {}
    for k in (1, 2):
        log = noc_copy / f"build/signoff/noc.sim.disable/spec/disable/ss_temp_125.0_sample_{k}/run.log"
        for name, value in re.findall(r"^(v_clkb?_max) = (\S+)$", log.read_text(), re.M):
            theirs[(str(k), name)] = float(value)
    assert len(theirs) == 4, theirs

    r = sim(noc_copy, "noc", "--corners", "ss", "--temps", "125", "--mc", "2", "--seed", "0", "--bench", "disable",
            "--jobs", "1")
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    ours = {(row["sample"], row["figure"]): float(row["value"]) for row in values(output_folder(r, noc_copy))}
    for key, value in theirs.items():
        print(f"  sample {key[0]} {key[1]}: natep sim {ours[key]:g}, signoff {value:g}")
        assert ours[key] == pytest.approx(value, rel=1e-5), key
    assert theirs[("1", "v_clk_max")] != theirs[("2", "v_clk_max")]


def test_noc_bench_loses_its_file_writes():
    text = deck.read_bench("tran", ROOT / "benches" / "noc" / "tran.sp")
    body = "\n".join(text.control)
    assert "tran.meas" not in body and "tran.raw" not in body
    assert not [line for line in text.control if line.split()[:1] == ["quit"]]
    quits = sum(1 for line in (ROOT / "benches" / "noc" / "tran.sp").read_text().split("\n") if line.strip() == "quit 1")
    assert quits and body.count("@natep quit 1") == quits
    assert text.figures == ("gap_clk_clkb", "gap_clkb_clk", "duty_clk", "duty_clkb", "rise_clk", "fall_clk",
                            "rise_clkb", "fall_clkb", "idd_avg")


# --- stand-in project ---

def test_same_seed_gives_the_same_file(tmp_path):
    root = stand_in(tmp_path, {"op": OP_DECK})
    first = sim(root, "standin", "--corners", "tt", "--temps", "27", "--mc", "3", "--seed", "5", "--jobs", "1")
    assert first.returncode == 0, first.stderr
    folder = output_folder(first, root)
    kept = (folder / "values.csv").read_bytes()
    second = sim(root, "standin", "--corners", "tt", "--temps", "27", "--mc", "3", "--seed", "5", "--jobs", "1")
    assert output_folder(second, root) == folder, "the same arguments must write the same folder"
    assert (folder / "values.csv").read_bytes() == kept

    # Mismatch is on: the samples differ, and another seed gives other values
    drawn = [row["value"] for row in values(folder)]
    assert len(drawn) == 3 and len(set(drawn)) == 3, drawn
    other = sim(root, "standin", "--corners", "tt", "--temps", "27", "--mc", "3", "--seed", "6", "--jobs", "1")
    moved = [row["value"] for row in values(output_folder(other, root))]
    assert moved[:2] == drawn[1:], "sample k of seed 6 must be sample k + 1 of seed 5"
    assert moved[2] not in drawn

    # Plots stay small
    plots = sorted(folder.glob("*.png"))
    assert [p.name for p in plots] == ["hist_op_id_ua_tt.png", "temp_op_id_ua.png"]
    for p in plots:
        assert p.stat().st_size < 200_000, p


def test_temperature_set_in_the_loop_matches_a_separate_run(tmp_path):
    root = stand_in(tmp_path, {"op": OP_DECK})
    looped = sim(root, "standin", "--corners", "tt", "--temps", "-40,125", "--mc", "2", "--seed", "3", "--jobs", "1")
    alone = sim(root, "standin", "--corners", "tt", "--temps", "125", "--mc", "2", "--seed", "3", "--jobs", "1")
    hot = [row["value"] for row in values(output_folder(looped, root)) if row["temp"] == "125"]
    cold = [row["value"] for row in values(output_folder(looped, root)) if row["temp"] == "-40"]
    assert hot == [row["value"] for row in values(output_folder(alone, root))]
    assert hot != cold


def test_nominal_run_has_sample_zero(tmp_path):
    root = stand_in(tmp_path, {"op": OP_DECK})
    r = sim(root, "standin", "--jobs", "2")
    assert r.returncode == 0, r.stderr
    rows = values(output_folder(r, root))
    assert [(row["corner"], row["temp"], row["sample"]) for row in rows] == [("tt", "27", "0"), ("ss", "125", "0")]
    assert "planned 2 runs" in r.stdout

    # The decks include a copy of the schematic taken as the run starts
    folder = output_folder(r, root)
    copied = folder / "work" / "schematics" / "0_dut.spice"
    assert copied.read_text() == DUT
    assert f'.include "{copied}"' in (folder / "work" / "tt_op" / "deck.sp").read_text()


def test_failed_samples_are_error_rows(tmp_path):
    root = stand_in(tmp_path, {"op": OP_DECK, "guarded": GUARDED_DECK, "bare": BARE_DECK})
    r = sim(root, "standin", "--corners", "tt", "--mc", "8", "--seed", "5", "--jobs", "2")
    assert r.returncode == 1, "error rows must give status 1"
    folder = output_folder(r, root)
    rows = values(folder)
    current = {row["sample"]: float(row["value"]) for row in rows if row["bench"] == "op"}
    low = {s for s, i in current.items() if i < 197}
    assert low and low != set(current), f"the stand-in needs samples on both sides of 197 uA: {current}"

    # Every sample under 197 uA fails in both benches, with no value carried over
    for bench in ("guarded", "bare"):
        mine = [row for row in rows if row["bench"] == bench]
        failed = {row["sample"] for row in mine if row["status"] == "error"}
        assert failed == low, bench
        assert all(row["value"] == "" for row in mine if row["status"] == "error")
        assert all(row["value"] != "" for row in mine if row["status"] == "ok")

    # A quit voids every figure of its sample
    guarded = [row for row in rows if row["bench"] == "guarded" and row["sample"] in low]
    assert {row["figure"] for row in guarded} == {"vg_at", "id_ua"}
    summary = (folder / "summary.md").read_text()
    assert "the bench quit: no crossing: vg_at not measured" in summary


def test_crash_gives_error_rows_for_the_runs_left(tmp_path):
    script = tmp_path / "kill_ngspice.py"
    script.write_text(KILL_NGSPICE)
    root = stand_in(tmp_path / "p", {"trap": TRAP_DECK.format(action=f"{sys.executable} {script}")})
    r = sim(root, "standin", "--corners", "tt", "--mc", "4", "--seed", "5", "--jobs", "1")
    rows = values(output_folder(r, root))

    # Sample 2 draws under 170 uA (see the op bench at seed 5)
    assert [row["status"] for row in rows] == ["ok", "error", "error", "error"]
    assert "ngspice ended with status -9" in r.stdout


def test_timeout_gives_error_rows(tmp_path):
    root = stand_in(tmp_path, {"trap": TRAP_DECK.format(action="sleep 60")})
    begun = time.monotonic()
    code = command.execute(arguments("standin", corners="tt", mc=3, seed=5), root, limit_per_run=2)
    assert time.monotonic() - begun < 30
    assert code == 1
    folder = next((root / "build" / "sim" / "standin").iterdir())
    assert [row["status"] for row in values(folder)] == ["ok", "error", "error"]
    assert "timed out after 6 s" in (folder / "summary.md").read_text()


# --- refusals ---

@pytest.mark.parametrize("word", ["alterparam vdd=1.7", "reset"])
def test_bench_redrawing_mismatch_is_refused(tmp_path, word):
    body = OP_DECK.replace("op\n", f"{word}\nop\n")
    root = stand_in(tmp_path, {"op": body})
    line = one_line_refusal(sim(root, "standin"))
    assert word.split()[0] in line


@pytest.mark.parametrize("args, said", [
    (["nosuch"], "unknown block nosuch"),
    (["standin", "--corners", "tt,xx"], "unknown corner xx"),
    (["standin", "--temps", "-40,2x7"], "'2x7' is not a number"),
    (["standin", "--temps", "27,,125"], "no empty item"),
    (["standin", "--temps", "-273.15"], "not a temperature"),
    (["standin", "--jobs", "0"], "at least one process"),
    (["standin", "--mc", "three"], "invalid int value"),
    (["standin", "--mc", "-1"], "cannot be negative"),
    (["standin", "--seed", "-1"], "cannot be negative"),
    (["standin", "--bench", "nosuch"], "unknown bench nosuch"),
])
def test_bad_arguments_are_refused(tmp_path, args, said):
    root = stand_in(tmp_path, {"op": OP_DECK})
    assert said in one_line_refusal(sim(root, *args))


def test_just_above_absolute_zero_is_taken():
    assert command.parse_temps("-273.1,-40") == [-273.1, -40.0]


@pytest.mark.parametrize("old, new, said", [
    ('kit = "sky130"', 'kit = "nokit"', "kit 'nokit'"),
    ('process = "ss"', 'process = "xx"', "process must be one of"),
    ('cap = "high"', 'cap = "typ"', "both as low or high"),
    ('vdd = 1.8\ntemp = 125', 'vdd = "1.8"\ntemp = 125', "vdd must be a number"),
    ('[[corner]]\nname = "ss"', '[[corner]\nname = "ss"', "is not valid TOML"),
])
def test_bad_limits_are_refused(tmp_path, old, new, said):
    root = stand_in(tmp_path, {"op": OP_DECK})
    limits = root / "signoff" / "standin.limits.toml"
    assert old in limits.read_text()
    limits.write_text(limits.read_text().replace(old, new))
    assert said in one_line_refusal(sim(root, "standin"))


def test_missing_schematic_is_refused(tmp_path):
    root = stand_in(tmp_path, {"op": OP_DECK})
    (root / "cells" / "dut.spice").unlink()
    assert "schematic of dut is missing" in one_line_refusal(sim(root, "standin"))


def test_command_bench_is_named_as_not_run(tmp_path):
    root = stand_in(tmp_path, {"op": OP_DECK}, extra='\n[[bench]]\nname = "jitter"\ncommand = "true"\ncell = "dut"\n')
    r = sim(root, "standin", "--corners", "tt")
    assert r.returncode == 0, r.stderr
    assert "jitter: not run (a command bench)" in r.stdout
    assert "bench jitter (a command bench)" in (output_folder(r, root) / "summary.md").read_text()


def test_bench_without_figures(tmp_path):
    silent = OP_DECK.replace("echo id_ua = $&id_ua", "print id_ua")
    root = stand_in(tmp_path, {"op": OP_DECK, "silent": silent})
    assert "bench silent prints no figure" in one_line_refusal(sim(root, "standin"))

    # With a post script, its figures come from there, so the bench is left out and named
    text = (root / "signoff" / "standin.toml").read_text()
    (root / "signoff" / "standin.toml").write_text(text + 'post = "python3 nothing.py"\n')
    r = sim(root, "standin", "--corners", "tt")
    assert r.returncode == 0, r.stderr
    assert "silent: not run (its figures come from its post script)" in r.stdout


def test_negative_temperature_list_passes_argparse():
    from natep.cli import parser

    args = parser().parse_args(["sim", "noc", "--temps", "-40,27,125", "--mc", "4"])
    assert args.temps == "-40,27,125" and args.mc == 4


# --- parsing and statistics ---

def job(figures=("a", "b"), temps=(27.0,), seeds=(6, 7)) -> Job:
    return Job("tt", "x", "", "", figures, deck.Plan(temps, seeds), Path("."))


def window(temp: str, seed: int, *lines: str) -> str:
    return "\n".join([f"@natep begin {temp} {seed}", *lines, f"@natep end {temp} {seed}"])


def test_parse_reads_each_window():
    text = "\n".join([window("27", 6, "a = 1.5", "b = 2"), window("27", 7, "a = 3", "b = -4e-3")])
    rows = parse(text, job(), base_seed=5)
    assert [(r.sample, r.figure, r.value) for r in rows] == [(1, "a", 1.5), (1, "b", 2.0), (2, "a", 3.0),
                                                             (2, "b", -0.004)]


@pytest.mark.parametrize("lines, reason", [
    (["a = 1", "@natep quit 1"], "the bench quit"),
    (["Error: measure  a  when(WHEN) : out of interval", "a = 1", "b = 2"], "out of interval"),
    ([" meas tran a when v(x)=1 failed!", "a = 1", "b = 2"], "failed!"),
    (["a = ", "b = 2"], "is not a number"),
    (["a = 1.2.3", "b = 2"], "is not a number"),
    (["a = nan", "b = 2"], "is not a number"),
    (["b = 2"], "a was not printed"),
])
def test_parse_voids_a_failed_run(lines, reason):
    text = "\n".join([window("27", 6, *lines), window("27", 7, "a = 3", "b = 4")])
    rows = parse(text, job(), base_seed=5)
    first = [r for r in rows if r.sample == 1 and r.figure == "a"][0]
    assert first.value is None and reason in first.reason
    assert [r.value for r in rows if r.sample == 2] == [3.0, 4.0]


def test_parse_unfinished_and_unloaded():
    text = window("27", 6, "a = 1", "b = 2") + "\n@natep begin 27 7\na = 3"
    rows = parse(text, job(), base_seed=5, ended="ngspice ended with status -9")
    assert [r.value for r in rows] == [1.0, 2.0, None, None]
    assert rows[-1].reason == "ngspice ended with status -9"
    loaded = parse("Error on line 3\n" + window("27", 6, "a = 1", "b = 2"), job(seeds=(6,)), base_seed=5)
    assert all(r.value is None and "failed to load" in r.reason for r in loaded)


def test_parse_takes_the_last_value_printed():
    rows = parse(window("27", 0, "a = 1", "a = 2", "b = 5", "b = 4"), job(seeds=(0,)), base_seed=5)
    assert [(r.sample, r.value) for r in rows] == [(0, 2.0), (0, 4.0)]


@pytest.mark.parametrize("order", [(1.0, 3.0, 2.0), (2.0, 3.0, 1.0)])
def test_stats_in_either_order(order):
    rows = [Row("tt", 27.0, k, "x", "a", v) for k, v in enumerate(order)] + [Row("tt", 27.0, 9, "x", "a", None)]
    s = report.stats(rows)
    assert (s.count, s.errors, s.least, s.mean, s.greatest) == (3, 1, 1.0, 2.0, 3.0)
    assert s.sigma == pytest.approx(1.0)


def test_stats_of_errors_only():
    s = report.stats([Row("tt", 27.0, 1, "x", "a", None)])
    assert (s.count, s.errors, s.least, s.sigma) == (0, 1, None, None)


def test_plot_over_the_limit_fails(tmp_path, monkeypatch):
    rows = [Row("tt", 27.0, k, "x", "a", float(k)) for k in range(1, 6)]
    monkeypatch.setattr(report, "PLOT_LIMIT_BYTES", 1000)
    with pytest.raises(RuntimeError, match="over the 1000 byte limit"):
        report.write_plots(tmp_path, rows, report.Order(["tt"], ["x"], {"x": ("a",)}), mc=5)


def test_values_file_without_its_first_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("corner,temp,sample,bench,figure,value,status\n")
    with pytest.raises(ValueError):
        report.read_values(path)


def test_read_bench_refusals(tmp_path):
    cases = {
        "two controls": OP_DECK + ".control\nop\n.endc\n",
        "own temperature": OP_DECK.replace("Xdut", ".temp 50\nXdut"),
        "garbled quit": OP_DECK.replace("op\n", "op\nquit now\n"),
    }
    for name, text in cases.items():
        path = tmp_path / "b.sp"
        path.write_text(text)
        with pytest.raises(SimError):
            deck.read_bench("b", path)
        print(f"refused: {name}")


def test_header_of_a_nominal_run():
    ff = next(corner for corner in config.load(ROOT, "noc").corners if corner.name == "ff")
    plain_header = deck.header(ff)
    print(plain_header[-2:])
    assert plain_header[-2:] == [f".temp {ff.temp:g}", f".param vdd={ff.vdd:g}"]
    assert not any(line.startswith(".option") for line in plain_header)
    moved = deck.header(ff, "klu", temp=-40, vdd=1.6)
    assert moved[-3:] == [".option klu", ".temp -40", ".param vdd=1.6"]
    assert moved[:-3] == plain_header[:-2] == deck.kit_lines(ff, False)
