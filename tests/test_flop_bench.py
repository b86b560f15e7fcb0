"""Flop and synchroniser bench tests."""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import kit_mos, run_bench_on_stand_ins, run_natep

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "prims"))
import make_flop  # noqa: E402

FLOP_DECK = ROOT / "benches" / "prims" / "flop.sp"
SYNC_DECK = ROOT / "benches" / "prims" / "sync.sp"
FAULTS = ROOT / "tests" / "faults"


def test_committed_decks_are_generated():
    print("comparing benches/prims/flop.sp and sync.sp with make_flop")
    assert FLOP_DECK.read_text() == make_flop.flop_deck()
    assert SYNC_DECK.read_text() == make_flop.sync_deck()


def test_rows_name_the_benches():
    cfg = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    benches = {b["name"]: b["deck"] for b in cfg["bench"]}
    rows = {s["name"]: s for s in cfg["spec"]}
    assert benches["flop"] == "benches/prims/flop.sp"
    assert benches["sync"] == "benches/prims/sync.sp"
    assert rows["flop_function"]["figure"] == "flop.errors" and rows["flop_function"]["max"] == 0
    assert (rows["sync_latency"]["min"], rows["sync_latency"]["max"]) == (2, 2)


# Plan of the flop bench

def test_plan_has_sixteen_cycles_and_both_clears():
    clk, d, clrb = make_flop.flop_waves()
    assert len(make_flop.rises(clk)) >= 16
    # D changes while CLK is high and while it is low
    levels = {make_flop.level(clk, t) for t in make_flop.changes(d)}
    assert levels == {0, 1}
    # a clear with the clock stopped high, one stopped low, one released while CLK is high
    at_fall = [make_flop.level(clk, t) for t in make_flop.falls(clrb)]
    at_rise = [make_flop.level(clk, t) for t in make_flop.rises(clrb)]
    assert 0 in at_fall and 1 in at_fall
    assert 1 in at_rise


def test_expected_q_holds_low_after_a_clear_released_while_clk_is_high():
    clk, d, clrb = make_flop.flop_waves()
    # released at 252.5 ns with CLK high and D high; Q rises only at the edge at 260 ns
    assert make_flop.level(clk, 252.5) == 1 and make_flop.level(d, 252.5) == 1
    assert make_flop.expected_q(clk, d, clrb, 259.0) == 0
    assert make_flop.expected_q(clk, d, clrb, 261.0) == 1


def test_expected_q_changes_only_at_rising_edges():
    clk, d, clrb = make_flop.flop_waves()
    for t in make_flop.changes(d):
        assert make_flop.expected_q(clk, d, clrb, t - 0.1) == make_flop.expected_q(clk, d, clrb, t + 0.9)


@pytest.mark.parametrize("margin", [0.9, 0.0])
def test_plan_refuses_an_event_near_an_edge(margin):
    clk, d, clrb = make_flop.flop_waves()
    d = sorted(d + [(40.0 - margin, make_flop.level(d, 40.0))])
    with pytest.raises(AssertionError, match="within 1 ns"):
        make_flop.check_flop_plan(clk, d, clrb)


def test_plan_refuses_a_clear_with_q_already_low():
    clk, d, clrb = make_flop.flop_waves()
    d = [(t, v) for t, v in d if t < 160] + [(167.5, 0)]
    with pytest.raises(AssertionError, match="not high before the clear"):
        make_flop.check_flop_plan(clk, d, clrb)


# Picking the worse delay, in both orders

def _let(tmp_path, lines):
    deck = tmp_path / "w.sp"
    deck.write_text("* worse of two\nV1 a 0 1\nR1 a 0 1\n.control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    return float(re.search(r"(?m)^worst = (\S+)", out.stdout).group(1))


@pytest.mark.parametrize("first,second", [(1.2e-10, 1.3e-10), (1.3e-10, 1.2e-10)])
def test_worse_of_two_delays(tmp_path, first, second):
    lines = [f"let a = {first}", f"let b = {second}", *make_flop.worse("worst", "a", "b"), "echo worst = $&worst"]
    assert _let(tmp_path, lines) == pytest.approx(0.13, abs=1e-6)


# Runs on the kit's devices at tt

@pytest.fixture(scope="module")
def built(cells, tmp_path_factory):
    """Build flop, sync2 and inv_1 once with make's parameters, as plain netlists, the ones the fault patches are written against."""
    base = tmp_path_factory.mktemp("cells")
    for name in ("flop", "sync2", "inv_1"):
        print(f"building {name}", flush=True)
        done = run_natep(["prim", *cells[name], "--name", name, "--netlister", "plain", "-o", str(base / name)], cwd=base)
        assert done.returncode == 0, done.stderr
    return base


def _cells(tmp_path, built, kind, patch=None):
    """Return the netlists of a built cell and inv_1, the cell's patched in a copy if asked."""
    text = kit_mos("tt") + ".option temp=27\n"
    for name in dict.fromkeys((kind, "inv_1")):
        netlist = built / name / f"{name}.spice"
        if patch and name == kind:
            copy = tmp_path / f"{name}.spice"
            shutil.copyfile(netlist, copy)
            applied = subprocess.run(["patch", "-s", str(copy), str(FAULTS / patch)], capture_output=True, text=True)
            assert applied.returncode == 0, applied.stdout + applied.stderr
            netlist = copy
        text += netlist.read_text()
    return text


def _figures(out, names):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out.stdout):
        if name in names:
            found.setdefault(name, []).append(float(value))
    return found


def _flop(tmp_path, cells_text, deck_text=None):
    deck = FLOP_DECK
    if deck_text is not None:
        deck = tmp_path / "flop.sp"
        deck.write_text(deck_text)
    out = run_bench_on_stand_ins(tmp_path, deck, cells_text, timeout=300)
    return out, _figures(out, {"errors", "tcq_ns", "clear_ns"})


def _sync(tmp_path, cells_text):
    out = run_bench_on_stand_ins(tmp_path, SYNC_DECK, cells_text, timeout=300)
    return out, _figures(out, {"latency_edges", "clear_ns"})


def test_flop_at_tt(tmp_path, built):
    out, values = _flop(tmp_path, _cells(tmp_path, built, "flop"))
    assert out.returncode == 0, out.stdout[-2000:]
    print(values)
    assert values["errors"] == [0]
    assert 0.05 < values["tcq_ns"][0] < 0.5
    assert 0.05 < values["clear_ns"][0] < 0.5


def test_flipped_samples_are_counted(tmp_path, built):
    # One sample expected high and one expected low, each flipped: two errors, just past the row's 0
    samples = make_flop.flop_samples(*make_flop.flop_waves())
    high = next(k for k, (_, want) in enumerate(samples, 1) if want)
    low = next(k for k, (_, want) in enumerate(samples, 1) if not want)
    text = _cells(tmp_path, built, "flop")
    for flipped, count in (((high,), 1), ((high, low), 2)):
        run_dir = tmp_path / f"flip_{len(flipped)}_{flipped[0]}"
        run_dir.mkdir()
        out, values = _flop(run_dir, text, make_flop.flop_deck(flipped=flipped))
        assert out.returncode == 0, out.stdout[-2000:]
        assert values["errors"] == [count]


def test_fault_q_from_master_is_caught(tmp_path, built):
    out, values = _flop(tmp_path, _cells(tmp_path, built, "flop", "flop_q_from_master.patch"))
    print(out.stdout[-1500:])
    assert out.returncode == 0
    assert values["errors"][0] > 0


def test_short_run_gives_no_figure(tmp_path, built):
    # The run ends before the last samples and the clears: no figure at all
    out, values = _flop(tmp_path, _cells(tmp_path, built, "flop"), make_flop.flop_deck(stop=150.0))
    assert out.returncode != 0
    assert not values, values
    assert "not measured" in out.stdout or "no sample" in out.stdout


def test_missing_flop_gives_no_figure(tmp_path, built):
    out, values = _flop(tmp_path, _cells(tmp_path, built, "inv_1"))
    assert out.returncode != 0
    assert not values
    assert "unknown subckt" in out.stdout + out.stderr


def test_sync2_at_tt(tmp_path, built):
    out, values = _sync(tmp_path, _cells(tmp_path, built, "sync2"))
    assert out.returncode == 0, out.stdout[-2000:]
    print(values)
    assert values["latency_edges"] == [2, 2]
    assert 0.05 < values["clear_ns"][0] < 0.5


def test_fault_sync2_bypass_is_caught(tmp_path, built):
    out, values = _sync(tmp_path, _cells(tmp_path, built, "sync2", "sync2_bypass.patch"))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["latency_edges"] == [1, 1]


# A stand-in sync2 of three flops in a chain
SYNC3 = """.subckt sync2 EN CLK ENS VDD VSS
XF1 VDD CLK EN a VDD VSS flop
XF2 a CLK EN b VDD VSS flop
XF3 b CLK EN ENS VDD VSS flop
.ends sync2
"""


def test_three_edges_are_counted(tmp_path, built):
    # three flops: three rising edges in both cases, just past the row's 2
    out, values = _sync(tmp_path, SYNC3 + _cells(tmp_path, built, "flop"))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["latency_edges"] == [3, 3]


# Stand-ins whose output never leaves 0 V
STUCK = {
    "flop": (_flop, ".subckt flop D CLK CLRB Q VDD VSS\nRQ Q VSS 1k\n.ends flop\n", "no delay"),
    "sync2": (_sync, ".subckt sync2 EN CLK ENS VDD VSS\nRQ ENS VSS 1k\n.ends sync2\n", "no ENS rise"),
}


@pytest.mark.parametrize("cell", sorted(STUCK))
def test_stuck_cell_gives_no_figure(tmp_path, built, cell):
    run, stuck, says = STUCK[cell]
    out, values = run(tmp_path, stuck + _cells(tmp_path, built, "inv_1"))
    assert out.returncode != 0
    assert not values, values
    assert says in out.stdout


@pytest.mark.parametrize("deck", [FLOP_DECK, SYNC_DECK])
def test_pwl_times_rise(deck):
    text = deck.read_text().replace("\n+", " ")
    sources = re.findall(r"pwl\(([^)]*)\)", text)
    assert sources, f"no PWL source in {deck.name}"
    for points in sources:
        words = points.split()
        times = [float(t.rstrip("n")) for t in words[0::2]]
        assert all(b > a for a, b in zip(times, times[1:])), f"{deck.name}: PWL times do not rise: {times}"
