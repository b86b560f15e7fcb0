"""Noise densities, noise sources and gap jitter"""

from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from natep.blocks.noc import Noc
from natep.measure import raw as rawfile
from natep.measure.raw import Raw
from natep.measure.tran import MeasureError
from natep.netlist import plain
from natep.noise import density, jitter, run, sources, static
from natep.noise.density import Bias, NoiseError, Spectrum

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noc" / "jitter.py"
SEEDS = ["--seeds", "tt=11"]
STAGES = list(sources.STAGE_KINDS)


# --- .noise results ---

def write_spectrum(path: Path, rows: list[tuple[float, float, float]]) -> Path:
    path.write_text("".join(f" {f:.10e}  {i:.10e}  {f:.10e}  {v:.10e} \n" for f, i, v in rows))
    return path


def sweep(current=lambda f: 1e-12, voltage=lambda f: 1e-9) -> list[tuple[float, float, float]]:
    return [(f, current(f), voltage(f)) for f in np.logspace(6, 11, 51)]


def test_spectrum_read_and_white_density(tmp_path):
    print("reading a written .noise sweep")
    found = density.read_spectrum(write_spectrum(tmp_path / "noise_nand", sweep()))
    assert len(found.freq) == 51
    assert found.white() == pytest.approx(1e-24, rel=1e-9)


@pytest.mark.parametrize("low, high", [(3.1623e8, 3.1623e9), (3.1623e9, 3.1623e8)])
def test_white_density_is_the_least_in_band(tmp_path, low, high):
    print(f"flicker below the band and a rise above it are left out; 0.9 pA at {low:g} Hz beats 0.95 pA at {high:g} Hz")
    def current(f):
        if f < 1e8 or f > 1e10:
            return 0.5e-12
        if f == pytest.approx(low, rel=1e-3):
            return 0.9e-12
        if f == pytest.approx(high, rel=1e-3):
            return 0.95e-12
        return 1e-12
    found = density.read_spectrum(write_spectrum(tmp_path / "noise", sweep(current)))
    assert found.white() == pytest.approx(0.81e-24, rel=1e-6)


def test_white_band_not_covered_fails(tmp_path):
    rows = [row for row in sweep() if row[0] <= 1e9]
    found = density.read_spectrum(write_spectrum(tmp_path / "noise", rows))
    with pytest.raises(NoiseError, match="does not cover"):
        found.white()


@pytest.mark.parametrize("text, why", [
    ("", "0 rows"),
    (" 1e6 1e-12 1e6\n 1e7 1e-12 1e7\n", "not four"),
    (" 1e6 1e-12 1e6 1e-9\n 1e7 abc 1e7 1e-9\n", "not four numbers"),
    (" 1e6 1e-12 1e6 1e-9\n 1e7 nan 1e7 1e-9\n", "not four finite"),
    (" 1e6 1e-12 1e6 1e-9\n 1e7 1e-12 2e7 1e-9\n", "differ"),
    (" 1e7 1e-12 1e7 1e-9\n 1e6 1e-12 1e6 1e-9\n", "do not rise"),
    (" 1e6 1e-12 1e6 1e-9\n 1e7 0 1e7 1e-9\n", "at or below zero"),
    (" 1e6 1e-12 1e6 1e-9\n", "1 rows"),
])
def test_garbled_spectrum_fails(tmp_path, text, why):
    print(f"refusing a .noise result: {why}")
    path = tmp_path / "noise"
    path.write_text(text)
    with pytest.raises(NoiseError, match=why):
        density.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        density.read_spectrum(tmp_path / "noise_nand")


def op_text(skip: str = "", extra: str = "") -> str:
    lines = [f"stage {kind} vm = 0.8 im = 1.6E-05 irise = 1e-4 ifall = 2e-4" for kind in STAGES if kind != skip]
    return "\n".join(lines) + "\n" + extra


def test_bias_read(tmp_path):
    path = tmp_path / "noise_op.txt"
    path.write_text(op_text())
    found = density.read_bias(path, STAGES)
    assert found["drv3"] == Bias(0.8, 1.6e-5, 1e-4, 2e-4)


@pytest.mark.parametrize("text, why", [
    (op_text(skip="delay"), "no operating point for delay"),
    (op_text(extra="stage nand vm = 0.8 im = 1e-5 irise = 1e-4 ifall = 2e-4\n"), "given twice"),
    (op_text(extra="stage x vm = 0.8 im = 1e-5\n"), "not a stage line"),
    (op_text(extra="stage extra vm = 0.8 im = 0 irise = 1e-4 ifall = 2e-4\n"), "at or below zero"),
])
def test_garbled_bias_fails(tmp_path, text, why):
    path = tmp_path / "noise_op.txt"
    path.write_text(text)
    with pytest.raises(NoiseError, match=why):
        density.read_bias(path, STAGES)


def test_missing_bias_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        density.read_bias(tmp_path / "noise_op.txt", STAGES)


# --- sources ---

def test_amplitude_by_hand():
    print("NA = sqrt(S / (2 NT)): 4e-24 A^2/Hz at 20 ps gives sqrt(1e-13) A, 316.2 nA")
    assert sources.amplitude(4e-24, 20e-12) == pytest.approx(316.2278e-9, rel=1e-6)


@pytest.mark.parametrize("density_value, nt", [(0.0, 20e-12), (-1e-24, 20e-12), (math.nan, 20e-12), (1e-24, 0.0)])
def test_amplitude_refuses_nonsense(density_value, nt):
    with pytest.raises(NoiseError):
        sources.amplitude(density_value, nt)


@pytest.mark.parametrize("order", [("nand", "drv3"), ("drv3", "nand")])
def test_largest_amplitude_either_order(order):
    values = {order[0]: 3e-7, order[1]: 2e-7} if order[0] == "drv3" else {order[0]: 2e-7, order[1]: 3e-7}
    print(f"largest of {values}")
    assert sources.largest(values) == ("drv3", 3e-7)


def test_largest_of_nothing_fails():
    with pytest.raises(NoiseError):
        sources.largest({})


def test_stage_nets_of_the_default_block():
    nets = sources.stage_nets(Noc())
    assert len(nets) == 16
    assert nets["NA"] == "nand" and nets["FB_B"] == "delay" and nets["CLKB"] == "drv3" and nets["PA2"] == "drv2"
    assert sorted(kind for kind in nets.values()).count("delay") == 8
    assert "CLKINB" not in nets and "ENS" not in nets


NETLIST = """* two cells
.subckt other a b
R1 a b 1k
.ends
.subckt noc CLKIN EN CLK CLKB VDD VSS
X0 na__a_1t2 fb_b VDD__x1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.1
R5 na na__a_1t2 12.5
C1 da1 VSS 1f
Xd1 da1 FB_A VDD VSS
+ noc_delay
.ends
"""


def test_nets_found_in_any_case_and_on_continuation_lines():
    assert {"na", "fb_b", "da1", "fb_a", "clk", "vdd__x1"} <= sources.nodes(NETLIST, "noc")
    sources.find_nets(NETLIST, "noc", ["NA", "FB_A", "DA1", "CLKB"])


def test_absent_stage_net_fails():
    with pytest.raises(NoiseError, match="stage net PA1 not found in subcircuit noc"):
        sources.find_nets(NETLIST, "noc", ["NA", "PA1"])


def test_absent_cell_fails():
    with pytest.raises(NoiseError, match="no subcircuit noc"):
        sources.find_nets(".subckt other a b\n.ends\n", "noc", ["NA"])


def test_sources_go_inside_the_cell():
    text = sources.with_sources(NETLIST, "noc", {"NA": 1e-8, "CLK": 2e-8}, 20e-12)
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    added = [index for index, line in enumerate(lines) if line.startswith("Inoise_")]
    assert len(added) == 2 and ends[0] < added[0] and added[-1] < ends[1]
    assert "Inoise_na 0 na dc 0 trrandom(2 2.000000e-11 0 1.000000e-08 0)" in lines


# A one-net stand-in of a block, its stage net loaded by 1 kOhm and 50 fF
STAND_IN = """* stand-in
.subckt standin y
R1 y 0 1k
C1 y 0 50f
.ends
"""


def rc_rms(folder: Path, na: float, nt: float, seed: int) -> float:
    """Return the rms of the stand-in's node fed by its written source, over 100,000 samples."""
    count = 100_000
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(sources.with_sources(STAND_IN, "standin", {"y": na}, nt))
    run.ngspice(folder, "rc", ["* stand-in node", ".include cells.spice", "X1 y standin", ".control", "set num_threads=1",
                               run.seeding(seed), f"tran {nt:g} {(count + count // 10) * nt:g} 0 {nt:g}",
                               "write rc.raw v(y)", ".endc", ".end"])
    raw = rawfile.read(folder / "rc.raw")
    return static.sampled_rms(raw, "v(y)", nt, count)


def test_stand_in_node_reads_the_hand_value(tmp_path):
    white, nt, g, c = 1e-24, 20e-12, 1e-3, 50e-15
    na = sources.amplitude(white, nt)
    hand = math.sqrt(white / (4 * g * c))
    print(f"S {white:g} A^2/Hz at NT {nt * 1e12:g} ps: NA {na * 1e9:.2f} nA, hand rms {hand * 1e6:.2f} uV")
    assert na == pytest.approx(158.1e-9, abs=0.05e-9)
    full = rc_rms(tmp_path / "full", na, nt, 11)
    half = rc_rms(tmp_path / "half", na / 2, nt, 11)
    print(f"transient rms {full * 1e6:.2f} uV, with half the NA {half * 1e6:.2f} uV")
    assert static.within(full / hand)
    assert not static.within(half / hand)


def test_stand_in_repeats_with_its_seed(tmp_path):
    na = sources.amplitude(1e-24, 20e-12)
    first = rc_rms(tmp_path / "first", na, 20e-12, 11)
    second = rc_rms(tmp_path / "second", na, 20e-12, 11)
    other = rc_rms(tmp_path / "other", na, 20e-12, 12)
    print(f"seed 11 twice: {first * 1e6:.6f} and {second * 1e6:.6f} uV, seed 12: {other * 1e6:.6f} uV")
    assert first == second and other != first


def test_seeds_are_read_per_corner():
    assert sources.parse_seeds("tt=11, ss=12,ff=13") == {"tt": 11, "ss": 12, "ff": 13}


@pytest.mark.parametrize("text", ["tt=0", "tt=-1", "tt=x", "tt", "=3", "tt=1,tt=2", "", "tt=1.5"])
def test_garbled_seeds_fail(text):
    with pytest.raises(NoiseError):
        sources.parse_seeds(text)


@pytest.mark.parametrize("seed", [0, -3, True, 1.0, "5"])
def test_seeding_refuses_a_bad_seed(seed):
    with pytest.raises(run.RunError):
        run.seeding(seed)


# --- gaps and their spread ---

def phases(downs: list[float], gap_cb: list[float], gap_bc: list[float], period: float = 50e-9) -> Raw:
    """Return trapezoid phases: CLK falls at each time of downs, CLKB rises gap_cb later; CLKB falls
    half a period on and CLK rises gap_bc after that. Edges take 0.4 ns from 0 to 1.8 V."""
    ramp = 0.4e-9
    clk, clkb = [(0.0, 1.8)], [(0.0, 0.0)]
    for down, cb, bc in zip(downs, gap_cb, gap_bc):
        # CLK crosses 10% 0.9 of a ramp after its fall starts; CLKB crosses 10% 0.1 of a ramp into its rise
        clk_fall = down - 0.9 * ramp
        clkb_rise = down + cb - 0.1 * ramp
        clkb_fall = down + period / 2 - 0.9 * ramp
        clk_rise = down + period / 2 + bc - 0.1 * ramp
        clk += [(clk_fall, 1.8), (clk_fall + ramp, 0.0), (clk_rise, 0.0), (clk_rise + ramp, 1.8)]
        clkb += [(clkb_rise, 0.0), (clkb_rise + ramp, 1.8), (clkb_fall, 1.8), (clkb_fall + ramp, 0.0)]
    time = np.array(sorted({t for t, _ in clk} | {t for t, _ in clkb}))
    data = np.column_stack([time, np.interp(time, *zip(*clk)), np.interp(time, *zip(*clkb))])
    return Raw(Path("stand-in.raw"), "Transient Analysis", ("time", "v(clk)", "v(clkb)"), data)


def test_gaps_by_hand():
    downs = [100e-9 + 50e-9 * k for k in range(4)]
    cb = [2.0e-9, 2.003e-9, 1.998e-9, 2.001e-9]
    bc = [2.1e-9, 2.1e-9, 2.102e-9, 2.099e-9]
    found = jitter.gaps(phases(downs, cb, bc), 90e-9, 4, 1.8)
    assert found["gap_clk_clkb"] == pytest.approx(cb, abs=1e-15)
    assert found["gap_clkb_clk"] == pytest.approx(bc, abs=1e-15)
    assert jitter.spread(found["gap_clk_clkb"]) == pytest.approx(np.std(cb, ddof=1), rel=1e-6)


def test_too_few_periods_fail():
    downs = [100e-9 + 50e-9 * k for k in range(3)]
    raw = phases(downs, [2e-9] * 3, [2e-9] * 3)
    with pytest.raises(MeasureError, match="3 crossings after t_start, 4 needed"):
        jitter.gaps(raw, 90e-9, 4, 1.8)
    with pytest.raises(MeasureError):
        jitter.gaps(raw, 90e-9, 1, 1.8)
    with pytest.raises(MeasureError):
        jitter.spread([1e-9])


# --- paths and the hand estimate ---

def test_paths_of_the_default_block():
    found = jitter.paths(Noc())
    falling, rising = found["gap_clk_clkb"]
    assert [(e.net, e.kind, e.edge) for e in falling] == [("PA1", "drv1", "fall"), ("PA2", "drv2", "rise"), ("CLK", "drv3", "fall")]
    assert [e.net for e in rising] == ["NB", "DB1", "DB2", "DB3", "FB_B", "PB1", "PB2", "CLKB"]
    assert [e.edge for e in rising] == ["fall", "rise", "fall", "rise", "fall", "rise", "fall", "rise"]
    falling, rising = found["gap_clkb_clk"]
    assert [e.net for e in falling] == ["PB1", "PB2", "CLKB"] and rising[-1].net == "CLK" and rising[0].net == "NA"


def test_hand_estimate_by_hand():
    print("two edges: 1e-24 * 1e-10 / (2 * 1e-8) each, so sigma = 1e-13 s")
    edges = [jitter.Edge("NA", "nand", "fall"), jitter.Edge("DA1", "delay", "rise")]
    bias = {"nand": Bias(0.8, 1e-5, 5e-5, 1e-4), "delay": Bias(0.7, 1e-6, 1e-4, 3e-4)}
    spans = {("NA", "fall"): 1e-10, ("DA1", "rise"): 1e-10}
    found = jitter.hand_estimate(edges, {"nand": 1e-24, "delay": 1e-24}, bias, spans)
    assert found == pytest.approx(1e-13, rel=1e-12)


def test_edge_variance_refuses_zero_current():
    with pytest.raises(NoiseError):
        jitter.edge_variance(1e-24, 1e-10, 0.0)


# --- the bench command ---

def bench_env(tmp_path: Path, netlist: Path) -> dict[str, str]:
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", PATH="/usr/local/bin:/usr/bin:/bin")


def test_bench_refuses_a_netlist_without_a_stage_net(tmp_path):
    print("a netlist of the block with DA2 renamed must stop the bench before any run")
    text = plain.netlist(Noc().circuit())
    cut = tmp_path / "cells.spice"
    cut.write_text(text.replace(" DA2 ", " DA2X "))
    done = subprocess.run([sys.executable, str(BENCH), *SEEDS], env=bench_env(tmp_path, cut), capture_output=True,
                          text=True, timeout=120)
    print(done.stderr)
    assert done.returncode != 0
    assert "stage net DA2 not found in subcircuit noc" in done.stderr
    assert not (tmp_path / "noise_op").exists()


def test_bench_refuses_to_run_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), *SEEDS], env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "not set" in done.stderr


@pytest.mark.parametrize("floor", [{"gap_clk_clkb": 0.1, "gap_clkb_clk": 0.3}, {"gap_clk_clkb": 0.3, "gap_clkb_clk": 0.1}])
def test_floor_ratio_takes_the_larger(floor):
    noisy = {"gap_clk_clkb": 2.0, "gap_clkb_clk": 2.0}
    assert jitter.floor_ratio(noisy, floor) == pytest.approx(0.15)


def test_floor_ratio_refuses_a_silent_run():
    with pytest.raises(NoiseError):
        jitter.floor_ratio({"gap_clk_clkb": 0.0, "gap_clkb_clk": 1.0}, {"gap_clk_clkb": 0.1, "gap_clkb_clk": 0.1})
    with pytest.raises(NoiseError):
        jitter.floor_ratio({"gap_clk_clkb": 1.0}, {"gap_clkb_clk": 0.1})


def test_hand_ratio_by_hand():
    print("simulated 3 and 4 against estimates 1 and 7: sqrt(25 / 50)")
    assert jitter.hand_ratio({"a": 3.0, "b": 4.0}, {"a": 1.0, "b": 7.0}) == pytest.approx(math.sqrt(0.5))
    with pytest.raises(NoiseError):
        jitter.hand_ratio({"a": 3.0}, {"a": 0.0})


@pytest.mark.parametrize("args, why", [(["--corner", "hot", "--nt", "20"], "is not one of"),
                                       (["--corner", "tt", "--nt", "20,x"], "not a list of numbers")])
def test_sweep_refuses_bad_arguments(tmp_path, args, why):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noc" / "noise_sweep.py"), *args, "-o", str(tmp_path)],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode != 0 and why in done.stderr


def test_bench_refuses_a_corner_without_a_sample_time(tmp_path):
    text = plain.netlist(Noc().circuit())
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    env = bench_env(tmp_path, cells) | {"SIGNOFF_CORNER": "hot"}
    done = subprocess.run([sys.executable, str(BENCH), "--seeds", "hot=3"], env=env, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0 and "corner hot has no noise sample time" in done.stderr


@pytest.mark.parametrize("seeds, why", [(["--seeds", "ss=3,ff=4"], "corner tt has no noise seed"),
                                        (["--seeds", "tt=0"], "not corner=N"), ([], "--seeds")])
def test_bench_refuses_a_corner_without_a_seed(tmp_path, seeds, why):
    cells = tmp_path / "cells.spice"
    cells.write_text(plain.netlist(Noc().circuit()))
    done = subprocess.run([sys.executable, str(BENCH), *seeds], env=bench_env(tmp_path, cells), capture_output=True,
                          text=True, timeout=120)
    print(done.stderr)
    assert done.returncode != 0 and why in done.stderr
    assert not (tmp_path / "noise_op").exists()


# --- ngspice runs ---

GOOD = ["* good", "R1 a 0 1k", "I1 0 a dc 1m", ".control", "op", "print v(a)", ".endc", ".end"]


def test_a_run_gives_its_log(tmp_path):
    assert "v(a) = 1" in run.ngspice(tmp_path / "good", "good", GOOD)


@pytest.mark.parametrize("bad, why", [
    (["* bad", "R1 a 0 1k", ".control", "op", "print v(nowhere)", ".endc", ".end"], "not available"),
    (["* bad", "Q1 a b", ".control", "op", ".endc", ".end"], "error|exit"),
])
def test_a_failed_run_fails(tmp_path, bad, why):
    with pytest.raises(run.RunError, match=f"(?i){why}"):
        run.ngspice(tmp_path / "bad", "bad", bad)
