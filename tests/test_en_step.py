"""NOC en_step bench and its measurement."""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import natep_env, printed, run_natep, run_post
from natep.measure.en_step import Step, measure
from natep.measure.raw import Raw
from natep.measure.tran import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "noc"))
import make_en_step  # noqa: E402

DECK = ROOT / "benches" / "noc" / "en_step.sp"
POST = ROOT / "benches" / "noc" / "en_step_post.py"
PATCH = ROOT / "tests" / "faults" / "en_direct.patch"
NAMES = ("time", "v(clk)", "v(clkb)", "v(en)", "v(vdd)")
ENV = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}
VDD = 1.8
LO = 0.1 * VDD
RAMP = 0.5              # ns, 0 to the peak and back
GRID = 0.005            # ns
PERIOD = make_en_step.PERIOD
HALF = PERIOD / 2


# Stand-in waveforms, times in ns

def pulse(start: float, end: float, peak: float = VDD) -> list[tuple[float, float]]:
    """Return the PWL points of a pulse through 10% of VDD at start and end."""
    lead = RAMP * LO / peak
    return [(start - lead, 0.0), (start - lead + RAMP, peak), (end + lead - RAMP, peak), (end + lead, 0.0)]


def steps_of(edges: list[tuple[float, int]]) -> list[Step]:
    return [Step(t * 1e-9, level, f"EN {'rise' if level else 'fall'} at {t:g} ns") for t, level in edges]


def stand_in(clk: list, clkb: list, en: list[tuple[float, int]], stop: float) -> Raw:
    """Return a Raw of stand-in phases (PWL points) and EN edges of 100 ps."""
    en_points = [(0.0, 0.0)]
    for t, level in en:
        en_points += [(t - 0.05, VDD * (1 - level)), (t + 0.05, VDD * level)]
    en_points.append((stop, en_points[-1][1]))
    waves = [[(0.0, 0.0)] + points + [(stop, 0.0)] for points in (clk, clkb)] + [en_points]
    corners = [t for wave in waves for t, _ in wave]
    grid = np.union1d(np.arange(0.0, stop, GRID), corners)
    columns = [grid * 1e-9] + [np.interp(grid, *zip(*wave)) for wave in waves] + [np.full(len(grid), VDD)]
    return Raw(Path("stand-in"), "Transient Analysis", NAMES, np.column_stack(columns))


def train(gaps_clkb: list[float], gaps_clk: list[float], en_rise: float = 10.0, first: float = 20.0):
    """Return alternate CLK and CLKB pulses 23 ns wide and their EN edges.

    CLKB's k-th rise comes gaps_clkb[k] after CLK's k-th fall, and CLK's next rise gaps_clk[k]
    after that CLKB fall. EN rises before the first pulse and falls after the last.
    """
    clk, clkb, t = pulse(first, first + 23), [], first + 23
    for to_clkb, to_clk in zip(gaps_clkb, gaps_clk):
        clkb += pulse(t + to_clkb, t + to_clkb + 23)
        t += to_clkb + 23 + to_clk
        clk += pulse(t, t + 23)
        t += 23
    return clk, clkb, [(en_rise, 1), (t + 10, 0)], t + 40


def figures(clk, clkb, en, stop) -> dict[str, float]:
    result = measure(stand_in(clk, clkb, en, stop), steps_of(en))
    print(result.figures())
    return result.figures()


# Gaps

@pytest.mark.parametrize("gap", [1.49, 1.51])
def test_gap_either_side_of_the_limit(gap):
    got = figures(*train([gap, 2.0], [2.0, 2.0]))
    assert got["gap_min_ns"] == pytest.approx(gap, abs=1e-6)
    assert (got["gap_min_ns"] < 1.5) == (gap < 1.5)


@pytest.mark.parametrize("gaps_clkb,gaps_clk", [
    ([1.6, 1.7], [1.9, 1.8]),
    ([1.7, 1.6], [1.8, 1.9]),
    ([1.9, 1.8], [1.6, 1.7]),
    ([1.8, 1.9], [1.7, 1.6]),
])
def test_least_gap_of_either_kind_in_either_order(gaps_clkb, gaps_clk):
    assert figures(*train(gaps_clkb, gaps_clk))["gap_min_ns"] == pytest.approx(1.6, abs=1e-6)


def test_overlap_gives_a_negative_gap():
    # CLKB rises 0.3 ns before CLK falls through 10%
    assert figures(*train([-0.3, 2.0], [2.0, 2.0]))["gap_min_ns"] == pytest.approx(-0.3, abs=1e-6)


def test_first_rise_is_paired_with_en():
    clk, clkb, en, stop = train([2.0], [2.0], en_rise=19.0)
    result = measure(stand_in(clk, clkb, en, stop), steps_of(en))
    assert result.least_gap().paired == "EN rise"
    assert result.figures()["gap_min_ns"] == pytest.approx(1.0, abs=1e-6)


def test_a_fall_before_en_rises_is_not_paired():
    # CLKB falls at 12 ns with EN low, EN rises at 15 ns and CLK at 20 ns: 5 ns from EN
    clk, clkb, en, stop = train([2.0], [2.0], en_rise=15.0)
    en = [(5.0, 1), (10.0, 0)] + en
    clkb = pulse(6.0, 12.0) + clkb
    result = measure(stand_in(clk, clkb, en, stop), steps_of(en))
    first = [g for g in result.gaps if g.phase == "clk"][0]
    assert first.value * 1e9 == pytest.approx(5.0, abs=1e-6)


# Runts

def single(width: float = 23.0, peak: float = VDD, en_fall: float | None = None):
    """Return a full CLK pulse, then a CLKB pulse of the given width and peak, then another CLK pulse."""
    clk = pulse(20.0, 43.0) + pulse(47.0 + width + 2.0, 70.0 + width + 2.0)
    clkb = pulse(45.0, 45.0 + width, peak)
    end = 70.0 + width + 2.0
    fall = end + 10 if en_fall is None else en_fall
    return clk, clkb, [(10.0, 1), (fall, 0)], max(end, fall) + 40


@pytest.mark.parametrize("width,count", [(9.9, 1), (10.1, 0)])
def test_runt_by_width(width, count):
    assert figures(*single(width=width))["runts"] == count


@pytest.mark.parametrize("share,count", [(0.85, 1), (0.95, 0)])
def test_runt_by_peak(share, count):
    assert figures(*single(peak=share * VDD))["runts"] == count


@pytest.mark.parametrize("en_fall,count", [(48.0, 0), (50.5, 1)])
def test_pulse_cut_by_en_is_not_a_runt(en_fall, count):
    # A 5 ns CLKB pulse from 45 ns: EN falls inside it, or just after it ends
    clk = pulse(20.0, 43.0)
    clkb = pulse(45.0, 50.0)
    assert figures(clk, clkb, [(10.0, 1), (en_fall, 0)], 100.0)["runts"] == count


# Highest phase with EN low

def bump(at: float, height: float) -> list[tuple[float, float]]:
    return [(at - 1.0, 0.0), (at, height), (at + 1.0, 0.0)]


def disabled_case(bumps_clk: list, bumps_clkb: list):
    """EN rises at 10 ns and falls at 60 ns, after one CLK pulse; the bumps come later."""
    clk = pulse(20.0, 43.0) + [p for b in bumps_clk for p in bump(*b)]
    clkb = [p for b in bumps_clkb for p in bump(*b)]
    return clk, clkb, [(10.0, 1), (60.0, 0)], 150.0


def test_disabled_just_past_the_limit():
    assert figures(*disabled_case([(80.0, 0.101)], []))["v_disabled_max"] == pytest.approx(0.101, abs=1e-9)


def test_disabled_skips_the_first_ten_ns():
    assert figures(*disabled_case([(68.0, 0.5)], []))["v_disabled_max"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("clk,clkb", [
    ([(80.0, 0.05), (110.0, 0.101)], []),
    ([(80.0, 0.101), (110.0, 0.05)], []),
    ([(80.0, 0.05)], [(110.0, 0.101)]),
    ([(110.0, 0.101)], [(80.0, 0.05)]),
])
def test_disabled_takes_the_highest_in_either_order(clk, clkb):
    assert figures(*disabled_case(clk, clkb))["v_disabled_max"] == pytest.approx(0.101, abs=1e-9)


@pytest.mark.parametrize("phase", ["clk", "clkb"])
@pytest.mark.parametrize("start, high", [(10.5, 0.2), (7.9, 0.0)], ids=["starts at 10.5 ns", "ends at 9.9 ns"])
def test_disabled_bump_either_side_of_settle(phase, start, high):
    # A 0.2 V bump 2 ns wide on one phase, starting this long after EN falls at 60 ns
    print(f"case: {phase} bump from {start:g} to {start + 2:g} ns after the EN fall")
    spike = bump(60.0 + start + 1.0, 0.2)
    clk, clkb, en, stop = disabled_case([], [])
    if phase == "clk":
        clk = clk + spike
    else:
        clkb = spike
    assert figures(clk, clkb, en, stop)["v_disabled_max"] == pytest.approx(high, abs=1e-9)


def test_disabled_from_the_start():
    # EN is low from the start, which counts as a fall at time zero
    got = figures([], bump(30.0, 0.2), [(40.0, 1), (60.0, 0)], 150.0)
    assert got["v_disabled_max"] == pytest.approx(0.2, abs=1e-9)


# Inputs that give no figure

def test_scheduled_step_missing():
    clk, clkb, en, stop = train([2.0], [2.0])
    with pytest.raises(MeasureError, match="no EN rise within 20 ps of 12.000 ns"):
        measure(stand_in(clk, clkb, en, stop), steps_of([(12.0, 1), en[1]]))


@pytest.mark.parametrize("offset, found", [(0.019, True), (-0.019, True), (0.021, False), (-0.021, False)])
def test_step_schedule_match_limit(offset, found):
    # EN rises through 50% at 10 ns, and the schedule puts it offset ns away
    print(f"case: EN rise scheduled {offset * 1e3:+g} ps from its crossing, limit 20 ps")
    clk, clkb, en, stop = train([2.0], [2.0])
    raw, schedule = stand_in(clk, clkb, en, stop), steps_of([(en[0][0] + offset, 1), en[1]])
    if found:
        result = measure(raw, schedule)
        assert result.steps[0][1] * 1e9 == pytest.approx(en[0][0], abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="no EN rise within 20 ps of") as e:
            measure(raw, schedule)
        print(e.value)


def test_step_not_in_the_schedule():
    clk, clkb, en, stop = train([2.0], [2.0])
    extra = [(en[1][0] + 10, 1), (en[1][0] + 20, 0)]
    with pytest.raises(MeasureError, match="crosses 50% 4 times, the schedule has 2"):
        measure(stand_in(clk, clkb, en + extra, stop), steps_of(en))


def test_no_phase_rise():
    with pytest.raises(MeasureError, match="neither phase rises"):
        measure(stand_in([], [], [(10.0, 1), (50.0, 0)], 100.0), steps_of([(10.0, 1), (50.0, 0)]))


# The committed deck

def pwl_points(text: str, source: str) -> list[tuple[float, float]]:
    """Return a PWL source's points from the deck, in ns and in VDD."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(source + " "))
    body = lines[first].split("pwl(", 1)[1]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        body += " " + line[1:]
    words = body.replace(")", " ").split()
    assert len(words) % 2 == 0, f"{source}: odd count of PWL words"
    points = []
    for t, v in zip(words[::2], words[1::2]):
        assert v in ("0", "{vdd}"), f"{source}: level {v}"
        points.append((float(t.rstrip("n")) if t != "0" else 0.0, 1.0 if v == "{vdd}" else 0.0))
    return points


def midpoints(points) -> list[tuple[float, int, float]]:
    """Return every change of level as (50% time, new level, edge time)."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            out.append(((t0 + t1) / 2, int(v1), t1 - t0))
    return out


def edges_of(text: str):
    clkin, en = midpoints(pwl_points(text, "Vclkin")), midpoints(pwl_points(text, "Ven"))
    stop = float(re.search(r"(?m)^tran \S+ (\S+)n ", text).group(1))
    return clkin, en, stop


@pytest.fixture(scope="module")
def deck_edges():
    """Return the edges of the deck."""
    return edges_of(DECK.read_text())


@pytest.fixture(scope="module")
def all_edges(deck_edges):
    return {"en_step": deck_edges}


def level_at(edges, t: float) -> int:
    before = [level for when, level, _ in edges if when <= t]
    return before[-1] if before else 0


def near(edges, t: float, level: int | None = None) -> list[float]:
    return [when for when, v, _ in edges if abs(when - t) < 1e-6 and (level is None or v == level)]


def test_committed_deck_is_generated():
    print("comparing benches/noc/en_step.sp with make_en_step")
    text = DECK.read_text()
    assert text == make_en_step.deck()
    assert text.splitlines()[0].startswith("* ") and "generated by benches/noc/make_en_step.py" in text.splitlines()[0]


def test_no_other_deck():
    found = sorted(p.name for p in (ROOT / "benches" / "noc").glob("en_step*.sp"))
    assert found == [DECK.name]


def test_deck_runs_one_thread_and_writes_the_raw():
    text = DECK.read_text()
    assert "Xdut clkin en clk clkb vdd 0 noc" in text
    assert "set num_threads=1" in text
    assert "write en_step.raw v(clk) v(clkb) v(en) v(vdd)" in text
    assert not re.search(r"(?m)^(echo|print|meas)", text), "the deck prints nothing judged"


def test_edges_are_100_ps_and_en_starts_low(deck_edges):
    clkin, en, _ = deck_edges
    assert {round(e, 6) for _, _, e in clkin + en} == {0.1}
    assert en[0][1] == 1, "EN must start low and rise first"
    assert [level for _, level, _ in en] == [1, 0] * (len(en) // 2)


def test_plan_matches_the_deck(deck_edges):
    _, en, _ = deck_edges
    steps = make_en_step.plan()[1]
    assert [(round(t, 6), level) for t, level, _ in en] == [(s.time, s.level) for s in steps]
    cases = {s.case for s in steps if s.case}
    print(f"{len(cases)} cases, {len(steps)} EN steps")
    assert len(cases) == 18


def test_every_rise_case_in_the_deck():
    cases = {s.case for s in make_en_step.plan()[1] if s.case}
    rises = {f"rise {offset:g} ns before CLKIN {word}" for offset in make_en_step.RISE_OFFSETS
             for word in ("rise", "fall")} | {"rise at CLKIN fall"}
    print(sorted(rises))
    assert len(rises) == 9 and rises <= cases


@pytest.mark.parametrize("offset", make_en_step.RISE_OFFSETS)
@pytest.mark.parametrize("level", [1, 0], ids=["clkin_rise", "clkin_fall"])
def test_rise_before_clkin_edge(all_edges, offset, level):
    # Count the rises after a period of EN low, because the low pulses end 1.2 ns before a CLKIN rise too
    hits = []
    for corner, (clkin, en, _) in all_edges.items():
        hits += [(corner, t) for (before, _, _), (t, v, _) in zip([(0.0, 0, 0)] + en, en)
                 if v == 1 and t - before >= PERIOD and near(clkin, t + offset, level)
                 and not [c for c, _, _ in clkin if t - 1e-6 < c < t + offset - 1e-6]]
    assert len(hits) == 1, f"EN rises {offset} ns before a CLKIN edge to {level} at {hits}"


def test_rise_with_clkinb_rising(all_edges):
    hits = [(corner, t) for corner, (clkin, en, _) in all_edges.items()
            for t, v, _ in en if v == 1 and near(clkin, t, 0)]
    assert len(hits) == 1, hits


@pytest.mark.parametrize("sense", [1, 0], ids=["rise", "fall"])
@pytest.mark.parametrize("level", [1, 0], ids=["clkin_high", "clkin_low"])
def test_step_mid_half_period(deck_edges, sense, level):
    clkin, en, _ = deck_edges
    hits = [t for t, v, _ in en if v == sense and near(clkin, t - HALF / 2, level) and near(clkin, t + HALF / 2, 1 - level)]
    assert hits, f"no EN {'rise' if sense else 'fall'} mid-way through CLKIN {'high' if level else 'low'}"


@pytest.mark.parametrize("level", [1, 0], ids=["high", "low"])
def test_fall_with_clkin_stopped(deck_edges, level):
    clkin, en, _ = deck_edges
    hits = []
    for t, v, _ in en:
        last = max(c for c, _, _ in clkin if c < t)
        following = min([c for c, _, _ in clkin if c > t], default=np.inf)
        if v == 0 and level_at(clkin, t) == level and t - last >= HALF and following - t >= PERIOD:
            hits.append(t)
    assert len(hits) == 1, f"EN falls with CLKIN held {'high' if level else 'low'} at {hits}"


@pytest.mark.parametrize("width", make_en_step.LOW_PULSES)
def test_low_pulse(deck_edges, width):
    clkin, en, _ = deck_edges
    pulses = [(f, r) for (f, fv, _), (r, rv, _) in zip(en, en[1:]) if fv == 0 and abs(r - f - width) < 1e-6]
    assert len(pulses) == 1
    fall, rise = pulses[0]
    # Check CLKIN is low throughout and rises 1.2 ns after the pulse
    assert level_at(clkin, fall) == 0 and near(clkin, rise + 1.2, 1)
    assert not [c for c, _, _ in clkin if fall <= c <= rise]


def test_high_and_low_times(deck_edges):
    _, en, stop = deck_edges
    pulse_falls = {f for (f, fv, _), (r, _, _) in zip(en, en[1:]) if fv == 0 and r - f < PERIOD}
    assert len(pulse_falls) == len(make_en_step.LOW_PULSES)
    for (t, v, _), (following, _, _) in zip(en, en[1:] + [(stop, None, None)]):
        if v == 1:
            assert following - t >= 3 * PERIOD, f"EN high for {following - t} ns from {t} ns"
        elif t not in pulse_falls:
            assert following - t >= PERIOD, f"EN low for {following - t} ns from {t} ns"


# Configuration

def test_rows_and_benches():
    cfg = tomllib.loads((ROOT / "signoff" / "noc.toml").read_text())
    benches = {b["name"]: b for b in cfg["bench"]}
    rows = {s["name"]: s for s in cfg["spec"]}
    assert not [name for name in benches if name.startswith("en_step_")]
    bench = benches["en_step"]
    assert bench["deck"] == "benches/noc/en_step.sp"
    assert bench["post"] == ".venv/bin/python benches/noc/en_step_post.py"
    gap, runts, disabled = (rows[name] for name in ("gap_en_step", "runts_en_step", "disabled_en_fall"))
    assert (gap["figure"], gap["min"]) == ("en_step.gap_min_ns", 1.5)
    assert (runts["figure"], runts["min"], runts["max"]) == ("en_step.runts", 0, 0)
    assert (disabled["figure"], disabled["max"]) == ("en_step.v_disabled_max", 0.1)
    for row in (gap, runts, disabled):
        assert not {"at", "samples", "corners"} & set(row), row["name"]


# The post script on a raw written by ngspice

GAP_CLK = 1.8           # ns, stand-in gap before each CLK rise
GAP_CLKB = 2.2          # ns, before each CLKB rise
PWL_EDGE = 0.2          # ns, 0 to VDD


def ideal_phases(clkin, steps) -> tuple[list, list]:
    """Return ideal phases: a pulse in each half period of CLKIN with EN high for a period before it."""
    en = [(0.0, 0)] + [(s.time, s.level) for s in steps]

    def en_high(a, b):
        return level_of(en, max(a, 0.0)) == 1 and not [t for t, _ in en if a < t <= b]

    phases = {1: [], 0: []}
    for (a, level), (b, _) in zip(clkin[1:], clkin[2:]):
        if en_high(a - PERIOD, b):
            start = a + (GAP_CLK if level else GAP_CLKB)
            lead = PWL_EDGE * 0.1
            phases[level] += [(start - lead, 0.0), (start - lead + PWL_EDGE, VDD),
                              (b + lead - PWL_EDGE, VDD), (b + lead, 0.0)]
    return phases[1], phases[0]


def level_of(wave, t: float) -> int:
    return [v for when, v in wave if when <= t][-1]


def ngspice_pwl(name: str, node: str, points) -> list[str]:
    lines = [f"{name} {node} 0 pwl(0 0"]
    lines += [f"+ {t:.4f}n {v:g}" for t, v in points]
    return lines + ["+ )"]


def post_deck(drop: int | None = None) -> str:
    """Return a deck of the bench's EN and ideal phases; drop leaves out one EN step."""
    clkin, steps, stop = make_en_step.plan()
    clk, clkb = ideal_phases(clkin, steps)
    if drop is None:
        en = [line for line in DECK.read_text().splitlines() if line.startswith(("Ven", "+"))]
        en = en[next(k for k, line in enumerate(en) if line.startswith("Ven")):]
        en = en[:en.index("+ )") + 1]
    else:
        kept = [s for k, s in enumerate(steps) if k not in (drop, drop + 1)]
        en = make_en_step.pwl("Ven", "en", make_en_step.en_wave(kept))
    lines = ["* en_step post test: stand-in phases", ".param vdd=1.8", "Vdd vdd 0 {vdd}", *en,
             *ngspice_pwl("Vclk", "clk", clk), *ngspice_pwl("Vclkb", "clkb", clkb),
             ".control", "set num_threads=1", f"tran 1p {stop:g}n 0 1n",
             "write en_step.raw v(clk) v(clkb) v(en) v(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder: Path, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "t.sp").write_text(text)
    print(f"running ngspice in {folder}")
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, env=ENV, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (folder / "en_step.raw").is_file(), done.stdout[-2000:]
    return folder


def post(folder: Path | None) -> subprocess.CompletedProcess:
    return run_post(POST, folder, timeout=120)


def refused(done: subprocess.CompletedProcess, words: str):
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert not printed(done), "no figure may be printed"
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], done.stderr


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory) -> Path:
    return run_ngspice(tmp_path_factory.mktemp("en_step") / "ideal", post_deck())


def test_post_on_ideal_phases(ideal_run):
    done = post(ideal_run)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    got = printed(done)
    assert set(got) == {"gap_min_ns", "runts", "v_disabled_max"}
    assert got["gap_min_ns"] == pytest.approx(min(GAP_CLK, GAP_CLKB), abs=1e-4)
    assert got["runts"] == 0
    assert got["v_disabled_max"] == pytest.approx(0.0, abs=1e-6)


def test_post_without_signoff_dir():
    refused(post(None), "SIGNOFF_DIR is not set")


def test_post_with_no_raw(tmp_path):
    refused(post(tmp_path), "cannot read raw file")


def test_post_with_a_cut_raw(ideal_run, tmp_path):
    blob = (ideal_run / "en_step.raw").read_bytes()
    (tmp_path / "en_step.raw").write_bytes(blob[:len(blob) // 2])
    refused(post(tmp_path), "truncated")


def test_post_with_a_step_missing(tmp_path):
    # Leave out the low pulse of 3 ns
    steps = make_en_step.plan()[1]
    drop = next(k for k, s in enumerate(steps) if s.name == "low pulse 3 ns, fall")
    refused(post(run_ngspice(tmp_path, post_deck(drop))), "(low pulse 3 ns, fall)")


# The deliberate bug

def test_en_direct_patch_feeds_en_to_the_nands(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "natep", tmp_path / "natep", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = run_natep(["block", "noc", "--fclk", "20e6", "--cload", "1p", "--delay-stages", "4", "--netlister", "plain",
                      "-o", str(tmp_path / "build")], cwd=tmp_path, env=natep_env(tmp_path))
    assert done.returncode == 0, done.stderr
    nands = re.findall(r"(?m)^XNAND_[AB] (\S+) ", (tmp_path / "build" / "noc.spice").read_text())
    assert nands == ["EN", "EN"]
