"""Re-measurement of the NOC tran bench."""

from __future__ import annotations

import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from conftest import printed, run_bench_on_stand_ins, run_post, without_legacy
from natep.blocks.noc import Noc
from natep.measure import raw as rawfile
from natep.netlist import plain
from natep.sim import config as simconfig
from natep.sim import deck as simdeck
from natep.measure.tran import (GREATEST, LEAST, UNITS, MeasureError, Window, crossings, edge_time, figures, integral,
                                per_period, worst)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noc" / "remeasure.py"
BENCH = ROOT / "benches" / "noc" / "tran.sp"
VDD = 1.8
PERIOD = 50.0           # ns
T_START = 100.0         # ns
CLK_FALL_AT = 24.0      # ns after each period starts
CLKB_FALL_AT = 0.5      # ns after each period starts
R_LOAD = 18e3           # 100 uA at 1.8 V
CURRENT_RAMP = 0.01     # ns, each step of the extra current ends as a period starts
ENV = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}


@dataclass(frozen=True)
class Edges:
    """Stand-in phases, one entry per measured period; ramps (ns) run from 0 to 100%."""
    gap_clk_clkb: tuple = (2.0, 1.8, 2.1)
    gap_clkb_clk: tuple = (1.7, 2.2, 1.9)
    clk_rise: tuple = (0.5, 0.8, 0.6)
    clk_fall: tuple = (0.4, 0.3, 0.7)
    clkb_rise: tuple = (0.6, 0.9, 0.5)
    clkb_fall: tuple = (0.3, 0.5, 0.8)
    extra_ua: tuple = (10.0, 30.0, 20.0)

    def reversed(self) -> "Edges":
        return Edges(**{name: tuple(reversed(value)) for name, value in vars(self).items()})


def period_of(values: tuple, j: int):
    """Return a period's value; the period before the window and the one after copy the nearest."""
    return values[min(max(j, 1), len(values)) - 1]


def waves(edges: Edges, t_start: float) -> tuple[list, list, list, dict[str, list[float]]]:
    """Return the PWL points of CLK, CLKB and the extra supply current, and the hand figures per period."""
    count = len(edges.gap_clk_clkb)
    clk, clkb, extra = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, period_of(edges.extra_ua, 0))]
    hand = {name: [] for name in UNITS}
    starts = {}

    # Draw the period before the window, the measured ones and the CLKB fall after them
    for j in range(0, count + 2):
        base = t_start + (j - 1) * PERIOD
        clkb_fall = period_of(edges.clkb_fall, j)
        clkb += [(base + CLKB_FALL_AT, VDD), (base + CLKB_FALL_AT + clkb_fall, 0.0)]
        if j >= 1:
            extra += [(base - CURRENT_RAMP, period_of(edges.extra_ua, j - 1)), (base, period_of(edges.extra_ua, j))]
        if j == count + 1:
            break
        clk_rise, clk_fall, clkb_rise = (period_of(v, j) for v in (edges.clk_rise, edges.clk_fall, edges.clkb_rise))
        clk_up = base + CLKB_FALL_AT + 0.9 * clkb_fall + period_of(edges.gap_clkb_clk, j) - 0.1 * clk_rise
        clk_down = base + CLK_FALL_AT
        clkb_up = clk_down + 0.9 * clk_fall + period_of(edges.gap_clk_clkb, j) - 0.1 * clkb_rise
        clk += [(clk_up, 0.0), (clk_up + clk_rise, VDD), (clk_down, VDD), (clk_down + clk_fall, 0.0)]
        clkb += [(clkb_up, 0.0), (clkb_up + clkb_rise, VDD)]
        if j == 0:
            continue

        # Work out each figure from the ramps
        hand["gap_clk_clkb"].append(period_of(edges.gap_clk_clkb, j))
        hand["gap_clkb_clk"].append(period_of(edges.gap_clkb_clk, j))
        hand["rise_clk"].append(0.8 * clk_rise)
        hand["fall_clk"].append(0.8 * clk_fall)
        hand["rise_clkb"].append(0.8 * clkb_rise)
        hand["fall_clkb"].append(0.8 * clkb_fall)
        hand["duty_clk"].append(100 * ((clk_down + 0.5 * clk_fall) - (clk_up + 0.5 * clk_rise)) / PERIOD)
        step = period_of(edges.extra_ua, j + 1) - period_of(edges.extra_ua, j)
        hand["idd_avg"].append(VDD / R_LOAD * 1e6 + period_of(edges.extra_ua, j) + step * CURRENT_RAMP / 2 / PERIOD)
        starts[j] = clkb_up + 0.5 * clkb_rise

    # Close each CLKB pulse at the next period's fall
    falls = [t_start + j * PERIOD + CLKB_FALL_AT + 0.5 * period_of(edges.clkb_fall, j + 1) for j in range(1, count + 1)]
    hand["duty_clkb"] = [100 * (falls[j - 1] - starts[j]) / PERIOD for j in range(1, count + 1)]
    return clk, clkb, extra, hand


def pwl(points: list) -> str:
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def stand_in_lines(edges: Edges, t_start: float, vss: str = "0") -> list[str]:
    clk, clkb, extra, _ = waves(edges, t_start)
    return [
        f"Vclk clk {vss} {pwl(clk)}",
        f"Vclkb clkb {vss} {pwl(clkb)}",
        f"Vctl ctl {vss} {pwl(extra)}",
        f"Gextra vdd {vss} ctl {vss} 1e-6",
        f"Rload vdd {vss} {R_LOAD:g}",
    ]


def meas_deck(edges: Edges) -> str:
    """Return a deck of stand-in phases whose control block measures every period with ngspice's meas."""
    count = len(edges.gap_clk_clkb)
    stop = T_START + (count + 1) * PERIOD + 10
    td = f"td={T_START:g}n"
    lines = ["* remeasure test: stand-in phases", f"Vdd vdd 0 {VDD}", *stand_in_lines(edges, T_START),
             ".control", "set num_threads=1", f"tran 1p {stop:g}n 0 10p",
             f"let lo = {0.1 * VDD:g}", f"let mid = {0.5 * VDD:g}", f"let hi = {0.9 * VDD:g}",
             "let charge = integ(i(vdd))"]
    for k in range(1, count + 1):
        t0 = T_START + (k - 1) * PERIOD
        lines += [
            f"meas tran gap_clk_clkb_{k} trig v(clk) val=$&lo {td} fall={k} targ v(clkb) val=$&lo {td} rise={k}",
            f"meas tran gap_clkb_clk_{k} trig v(clkb) val=$&lo {td} fall={k} targ v(clk) val=$&lo {td} rise={k}",
            f"meas tran rise_clk_{k} trig v(clk) val=$&lo {td} rise={k} targ v(clk) val=$&hi {td} rise={k}",
            f"meas tran fall_clk_{k} trig v(clk) val=$&hi {td} fall={k} targ v(clk) val=$&lo {td} fall={k}",
            f"meas tran rise_clkb_{k} trig v(clkb) val=$&lo {td} rise={k} targ v(clkb) val=$&hi {td} rise={k}",
            f"meas tran fall_clkb_{k} trig v(clkb) val=$&hi {td} fall={k} targ v(clkb) val=$&lo {td} fall={k}",
            f"meas tran up_clk_{k} when v(clk)=$&mid {td} rise={k}",
            f"meas tran up_clkb_{k} when v(clkb)=$&mid {td} rise={k}",
            f"meas tran dn_clk_{k} when v(clk)=$&mid td=$&up_clk_{k} fall=1",
            f"meas tran dn_clkb_{k} when v(clkb)=$&mid td=$&up_clkb_{k} fall=1",
            f"meas tran qa_{k} find charge at={t0:g}n",
            f"meas tran qb_{k} find charge at={t0 + PERIOD:g}n",
            f"let q_{k} = qb_{k} - qa_{k}",
        ]
        for name in ("gap_clk_clkb", "gap_clkb_clk", "rise_clk", "fall_clk", "rise_clkb", "fall_clkb"):
            lines.append(f"let {name}_{k} = {name}_{k} * 1e9")
        lines += [
            f"let duty_clk_{k} = 100 * (dn_clk_{k} - up_clk_{k}) / {PERIOD:g}e-9",
            f"let duty_clkb_{k} = 100 * (dn_clkb_{k} - up_clkb_{k}) / {PERIOD:g}e-9",
            f"let idd_avg_{k} = -1e6 * q_{k} / {PERIOD:g}e-9",
        ]
        lines += [f"echo {name}_{k} = $&{name}_{k} >> ngspice.meas" for name in UNITS]
    lines += ["write tran.raw v(clk) v(clkb) i(vdd)", "set filetype=ascii", "write ascii.raw v(clk) v(clkb) i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    folder: Path
    edges: Edges
    hand: dict[str, list[float]]
    ngspice: dict[str, list[float]]


def simulate(folder: Path, edges: Edges) -> Run:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "t.sp").write_text(meas_deck(edges))
    print(f"running ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, env=ENV, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (folder / "tran.raw").exists(), done.stdout[-2000:]

    # Gather ngspice's own figures per period
    found = {name: [] for name in UNITS}
    for line in (folder / "ngspice.meas").read_text().splitlines():
        name, k, value = re.fullmatch(r"(\w+)_(\d+) = (\S+)", line.strip()).groups()
        found[name].append(float(value))
    return Run(folder, edges, waves(edges, T_START)[3], found)


def write_meas(folder: Path, figures: dict[str, float], periods: int = 3, skip: str = ""):
    """Write tran.meas as the bench does, leaving out the line named skip."""
    values = {**{name: f"{value:.6g}" for name, value in figures.items()},
              "t_start": f"{T_START * 1e-9:g}", "period": f"{PERIOD * 1e-9:g}", "periods": str(periods), "vdd": f"{VDD:g}"}
    (folder / "tran.meas").write_text("".join(f"{name} = {value}\n" for name, value in values.items() if name != skip))


def hand_figures(run: Run) -> dict[str, float]:
    return {name: worst(name, values) for name, values in run.hand.items()}


def post(folder: Path | None) -> subprocess.CompletedProcess:
    return run_post(SCRIPT, folder, timeout=60)


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[str, Run]:
    top = tmp_path_factory.mktemp("remeasure")
    return {"forward": simulate(top / "forward", Edges()), "reverse": simulate(top / "reverse", Edges().reversed())}


@pytest.fixture
def run_copy(runs, tmp_path) -> Run:
    """A fresh folder with the forward run's raw file and a tran.meas of the hand figures."""
    run = runs["forward"]
    (tmp_path / "tran.raw").write_bytes((run.folder / "tran.raw").read_bytes())
    write_meas(tmp_path, hand_figures(run))
    return replace(run, folder=tmp_path)


# Reading raw files

def test_binary_and_ascii_raw_agree(runs):
    folder = runs["forward"].folder
    binary, ascii = rawfile.read(folder / "tran.raw"), rawfile.read(folder / "ascii.raw")
    print(f"{len(binary.time)} points, vectors {binary.names}")
    assert binary.names == ("time", "v(clk)", "v(clkb)", "i(vdd)")
    # ASCII keeps 16 significant digits
    assert np.allclose(binary.data, ascii.data, rtol=1e-14, atol=0)


def test_vector_names_in_any_case(runs):
    raw = rawfile.read(runs["forward"].folder / "tran.raw")
    assert np.array_equal(raw.vector("V(CLK)"), raw.vector("clk"))
    assert np.array_equal(raw.vector("I(Vdd)"), raw.data[:, 3])
    with pytest.raises(rawfile.RawError, match="no vector v\\(en\\)"):
        raw.vector("v(en)")


def _cut(blob: bytes) -> bytes:
    return blob[:-100]


def _sub(old: bytes, new: bytes):
    return lambda blob: blob.replace(old, new, 1)


def _nan(blob: bytes) -> bytes:
    at = blob.index(b"Binary:\n") + len(b"Binary:\n") + 8 * 5
    return blob[:at] + np.array([np.nan]).tobytes() + blob[at + 8:]


@pytest.mark.parametrize("spoil, message", [
    (_cut, "truncated"),
    (_sub(b"No. Points:", b"No. Pints:"), "no No. Points"),
    (_sub(b"Flags: real", b"Flags: complex"), "complex data"),
    (_sub(b"Flags: real", b"Flags: real fancy"), "unknown flags"),
    (_sub(b"No. Variables: 4", b"No. Variables: 5"), "4 variables listed"),
    (_sub(b"\tv(clk)", b""), "bad variable line"),
    (_sub(b"Binary:", b"Bin4ry:"), "no Binary: or Values:"),
    (_nan, "NaN"),
    (lambda blob: blob + b"\x00\x01", "stray bytes"),
], ids=["truncated", "no-points", "complex", "flags", "count", "variable", "marker", "nan", "stray"])
def test_spoilt_raw_is_refused(runs, tmp_path, spoil, message):
    path = tmp_path / "tran.raw"
    path.write_bytes(spoil((runs["forward"].folder / "tran.raw").read_bytes()))
    print(f"reading a raw file spoilt to give: {message}")
    with pytest.raises(rawfile.RawError, match=message) as e:
        rawfile.read(path)
    assert "\n" not in str(e.value)


def test_truncated_ascii_raw_is_refused(runs, tmp_path):
    text = (runs["forward"].folder / "ascii.raw").read_text()
    (tmp_path / "a.raw").write_text(text[:len(text) // 2])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(tmp_path / "a.raw")


def test_missing_raw_is_refused(tmp_path):
    with pytest.raises(rawfile.RawError, match="cannot read"):
        rawfile.read(tmp_path / "none.raw")


# Figures against the hand values and ngspice's meas

def periods_of(run) -> dict[str, list[float]]:
    return per_period(rawfile.read(run.folder / "tran.raw"), Window(T_START * 1e-9, PERIOD * 1e-9, 3, VDD))


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_each_period_matches_hand_values(runs, order):
    run = runs[order]
    for name, values in periods_of(run).items():
        print(f"{order} {name}: numpy {np.round(values, 6)}, hand {np.round(run.hand[name], 6)}")
        assert values == pytest.approx(run.hand[name], rel=1e-6, abs=1e-6), name


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_each_period_matches_ngspice_meas(runs, order):
    run = runs[order]
    for name, values in periods_of(run).items():
        print(f"{order} {name}: numpy {np.round(values, 6)}, ngspice {run.ngspice[name]}")
        # ngspice's echo keeps 6 significant digits
        assert values == pytest.approx(run.ngspice[name], rel=2e-5, abs=1e-5), name


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worst_period_is_picked(runs, order):
    run = runs[order]
    got = figures(rawfile.read(run.folder / "tran.raw"), Window(T_START * 1e-9, PERIOD * 1e-9, 3, VDD))
    assert got["gap_clk_clkb"] == pytest.approx(1.8, abs=1e-6)
    assert got["gap_clkb_clk"] == pytest.approx(1.7, abs=1e-6)
    assert got["rise_clk"] == pytest.approx(0.64, abs=1e-6)
    assert got["fall_clkb"] == pytest.approx(0.64, abs=1e-6)
    assert got["idd_avg"] == pytest.approx(max(run.hand["idd_avg"]), rel=1e-9)
    assert got["idd_avg"] == pytest.approx(130.0, rel=1e-4)
    assert got["duty_clk"] == pytest.approx(min(run.hand["duty_clk"]), abs=1e-6)


@pytest.mark.parametrize("values", [[2.0, 1.8, 2.1], [2.1, 1.8, 2.0], [1.8, 2.0, 2.1], [2.1, 2.0, 1.8]])
def test_worst_in_every_order(values):
    for name in LEAST:
        assert worst(name, values) == 1.8
    for name in GREATEST:
        assert worst(name, values) == 2.1


def test_worst_refuses_unknown_or_empty():
    with pytest.raises(MeasureError):
        worst("gap_clk_clkb", [])
    with pytest.raises(MeasureError):
        worst("slew", [1.0])


def test_crossings_count_as_ngspice_does():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 1.0])
    assert list(crossings(time, values, 1.5, "rise", 0.0)) == [1.5]
    assert list(crossings(time, values, 1.5, "fall", 0.0)) == [2.5]
    assert list(crossings(time, values, 1.5, "rise", 2.0)) == []

    # A sample on the level is itself the crossing
    assert list(crossings(time, values, 1.0, "rise", 0.0)) == [1.0, 5.0]
    assert list(crossings(time, values, 1.0, "fall", 0.0)) == [3.0]


def test_integral_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 2.0])
    assert integral(time, values, 0.5, 2.0) == pytest.approx(0.5 * 1.5 + 2.0)
    with pytest.raises(MeasureError):
        integral(time, values, 0.5, 4.0)


def test_edge_starts_at_the_last_10pct_crossing():
    # Put a runt through 10% ahead of a rise at 12 ns and a dip through 90% ahead of a fall at 40 ns
    corners = [(0, 0), (10, 0), (10.1, 0.3), (10.2, 0.3), (10.3, 0), (12, 0), (13, VDD), (30, VDD), (30.2, 1.5),
               (30.4, VDD), (40, VDD), (41, 0), (50, 0)]
    time, values = (np.array(column, dtype=float) for column in zip(*corners))
    rise = edge_time(time, values, VDD, 1.0, 1, "rise", "clk")
    fall = edge_time(time, values, VDD, 11.0, 1, "fall", "clk")
    print(f"rise {rise:.6g} ns and fall {fall:.6g} ns, each with a runt ahead")
    assert rise == pytest.approx(0.8, abs=1e-9)
    assert fall == pytest.approx(0.8, abs=1e-9)


def test_missing_edge_is_an_error(runs):
    raw = rawfile.read(runs["forward"].folder / "tran.raw")
    with pytest.raises(MeasureError, match="crossings after t_start"):
        per_period(raw, Window(T_START * 1e-9, PERIOD * 1e-9, 5, VDD))


def test_window_refuses_nonsense():
    with pytest.raises(MeasureError):
        Window(1e-7, 0.0, 3, VDD)


# The post script

def test_post_passes_on_its_own_figures(run_copy):
    done = post(run_copy.folder)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    got = printed(done)
    assert set(got) == {"remeasure_worst_ps", "remeasure_worst_pct"}
    assert got["remeasure_worst_ps"] < 0.1
    assert got["remeasure_worst_pct"] < 0.01


def test_post_accepts_ngspice_figures(runs, tmp_path):
    run = runs["reverse"]
    (tmp_path / "tran.raw").write_bytes((run.folder / "tran.raw").read_bytes())
    write_meas(tmp_path, {name: worst(name, values) for name, values in run.ngspice.items()})
    done = post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr


TIME_NAMES = [name for name, unit in UNITS.items() if unit == "ns"]
RATIO_NAMES = [name for name, unit in UNITS.items() if unit != "ns"]


@pytest.mark.parametrize("name", TIME_NAMES)
@pytest.mark.parametrize("shift_ps, passes", [(5.1, False), (4.9, True), (-5.1, False), (-4.9, True)])
def test_time_limit(run_copy, name, shift_ps, passes):
    bench = hand_figures(run_copy)
    bench[name] += shift_ps * 1e-3
    write_meas(run_copy.folder, bench)
    done = post(run_copy.folder)
    print(f"{name} moved by {shift_ps} ps: exit {done.returncode}, {done.stderr.strip()}")
    got = printed(done)
    assert got["remeasure_worst_ps"] == pytest.approx(abs(shift_ps), abs=0.02)
    if passes:
        assert done.returncode == 0, done.stderr
    else:
        assert done.returncode == 1
        assert name in done.stderr


@pytest.mark.parametrize("name", RATIO_NAMES)
@pytest.mark.parametrize("scale, passes", [(1.0051, False), (1.0049, True), (0.9949, False), (0.9951, True)])
def test_ratio_limit(run_copy, name, scale, passes):
    bench = hand_figures(run_copy)
    bench[name] *= scale
    write_meas(run_copy.folder, bench)
    done = post(run_copy.folder)
    print(f"{name} scaled by {scale}: exit {done.returncode}, {done.stderr.strip()}")
    if passes:
        assert done.returncode == 0, done.stderr
    else:
        assert done.returncode == 1
        assert name in done.stderr


@pytest.mark.parametrize("shifts_ps, scales", [
    ({"gap_clk_clkb": 1.0, "rise_clk": 2.0, "fall_clkb": -3.0}, {"duty_clk": 1.002, "idd_avg": 0.997}),
    ({"gap_clk_clkb": -3.0, "rise_clk": 2.0, "fall_clkb": 1.0}, {"duty_clk": 0.997, "idd_avg": 1.002}),
], ids=["last", "first"])
def test_worst_of_several_differences_is_printed(run_copy, shifts_ps, scales):
    bench = hand_figures(run_copy)
    for name, shift in shifts_ps.items():
        bench[name] += shift * 1e-3
    for name, scale in scales.items():
        bench[name] *= scale
    write_meas(run_copy.folder, bench)
    got = printed(post(run_copy.folder))
    print(f"worst {got}")
    assert got["remeasure_worst_ps"] == pytest.approx(3.0, abs=0.02)
    assert got["remeasure_worst_pct"] == pytest.approx(100 * (1 / 0.997 - 1), rel=1e-3)


def _one_line_failure(done: subprocess.CompletedProcess, text: str):
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert text in done.stderr
    assert "remeasure_worst" not in done.stdout


def test_missing_raw_fails(run_copy):
    (run_copy.folder / "tran.raw").unlink()
    _one_line_failure(post(run_copy.folder), "cannot read")


def test_truncated_raw_fails(run_copy):
    path = run_copy.folder / "tran.raw"
    path.write_bytes(_cut(path.read_bytes()))
    _one_line_failure(post(run_copy.folder), "truncated")


def test_garbled_raw_fails(run_copy):
    path = run_copy.folder / "tran.raw"
    path.write_bytes(_sub(b"Flags: real", b"Flags: complex")(path.read_bytes()))
    _one_line_failure(post(run_copy.folder), "complex")


@pytest.mark.parametrize("skip", ["duty_clkb", "idd_avg", "t_start", "periods", "vdd"])
def test_missing_meas_line_fails(run_copy, skip):
    write_meas(run_copy.folder, hand_figures(run_copy), skip=skip)
    _one_line_failure(post(run_copy.folder), skip)


@pytest.mark.parametrize("line, text", [
    ("gap_clk_clkb = nan", "not a name = number"),
    ("gap_clk_clkb 2.0", "not a name = number"),
    ("gap_clk_clkb = 2.0", "given twice"),
    ("slew = 2.0", "no re-measurement"),
])
def test_garbled_meas_line_fails(run_copy, line, text):
    path = run_copy.folder / "tran.meas"
    path.write_text(path.read_text() + line + "\n")
    _one_line_failure(post(run_copy.folder), text)


def test_missing_meas_file_fails(run_copy):
    (run_copy.folder / "tran.meas").unlink()
    _one_line_failure(post(run_copy.folder), "cannot read")


def test_missing_edge_fails(run_copy):
    write_meas(run_copy.folder, hand_figures(run_copy), periods=5)
    _one_line_failure(post(run_copy.folder), "crossings after t_start")


def test_unset_signoff_dir_fails():
    _one_line_failure(post(None), "SIGNOFF_DIR")


def test_post_prints_no_bench_figure(run_copy):
    done = post(run_copy.folder)
    assert not set(printed(done)) & set(UNITS)


# The committed bench on stand-in phases

def test_bench_deck_and_post_on_stand_in_phases(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "noc"))
    import make_noc

    assert BENCH.exists(), "benches/noc/tran.sp is missing"
    assert make_noc.PERIOD == PERIOD and make_noc.MEASURED == 3
    edges = Edges()
    cell = (".subckt noc clkin en clk clkb vdd vss\n"
            + "\n".join(stand_in_lines(edges, make_noc.T_START, vss="vss")) + "\n.ends noc\n")
    done = run_bench_on_stand_ins(tmp_path, BENCH, cell, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    bench = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}

    # Compare the bench's own figures with the hand values
    hand = {name: worst(name, values) for name, values in waves(edges, make_noc.T_START)[3].items()}
    for name in UNITS:
        print(f"{name}: bench {bench[name]}, hand {hand[name]:.6g}")
        assert bench[name] == pytest.approx(hand[name], rel=2e-5, abs=1e-5), name

    # Run the post script on the bench's run folder
    done = post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    assert math.isfinite(printed(done)["remeasure_worst_ps"])


# --- the supply current at ff -40 C and 1.6 V, the case where meas integ misread it ---

def test_ff_1v6_supply_current_agrees_with_numpy(tmp_path):
    print("tran bench on the schematic at ff -40 C, 1.6 V; the bench's idd_avg against numpy's")
    corner = next(corner for corner in simconfig.load(ROOT, "noc").corners if corner.name == "ff")
    (tmp_path / ".spiceinit").write_text(simdeck.spiceinit(ROOT))
    (tmp_path / "noc.spice").write_text(plain.netlist(Noc().circuit()))
    body = [line for line in (ROOT / "benches" / "noc" / "tran.sp").read_text().splitlines()[1:]
            if line.strip().lower() != ".end"]
    deck = ["* tran at ff -40 C, 1.6 V", *without_legacy(simdeck.header(corner, "klu", temp=-40, vdd=1.6)), ".include noc.spice", *body,
            ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900,
                          env={**ENV, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    checked = post(tmp_path)
    print(checked.stdout, checked.stderr)
    bench = printed(done)["idd_avg"]
    mine = figures(rawfile.read(tmp_path / "tran.raw"), Window(125e-9, 50e-9, 3, 1.6))["idd_avg"]
    print(f"idd_avg: bench {bench:.6g} uA, numpy {mine:.6g} uA")
    assert checked.returncode == 0
    assert bench == pytest.approx(mine, rel=1e-4)
