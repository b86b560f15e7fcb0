"""Clock phase figures around EN steps."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from natep.measure.raw import Raw
from natep.measure.tran import MeasureError, crossings

PHASES = ("clk", "clkb")
LOW = 0.1               # of VDD
HIGH = 0.9              # of VDD
MIN_WIDTH = 10e-9       # s, a shorter pulse is a runt
SETTLE = 10e-9          # s from an EN fall until the phases must be low
MATCH = 20e-12          # s between an EN crossing and its scheduled time


@dataclass(frozen=True)
class Step:
    """An EN edge of the schedule."""
    time: float         # s, 50% crossing
    level: int          # EN after the edge
    name: str


@dataclass(frozen=True)
class Pulse:
    phase: str
    start: float        # s, 10% rise, or the start of the run
    end: float          # s, 10% fall, or the end of the run
    peak: float         # V
    rose: bool          # False when the phase is above 10% from the start

    @property
    def width(self) -> float:
        return self.end - self.start


@dataclass(frozen=True)
class Gap:
    phase: str          # the phase that rises
    time: float         # s, its 10% rise
    value: float        # s, negative while the other phase is above 10%
    paired: str         # what the rise is paired with


@dataclass(frozen=True)
class Result:
    vdd: float
    steps: list[tuple[Step, float]]     # each step with its measured time
    pulses: list[Pulse]
    gaps: list[Gap]
    runts: list[Pulse]
    disabled: float                     # V
    disabled_at: float                  # s

    def least_gap(self) -> Gap:
        return min(self.gaps, key=lambda g: g.value)

    def step_before(self, t: float) -> Step | None:
        """Return the last EN step at or before a time."""
        before = [step for step, measured in self.steps if measured <= t]
        return before[-1] if before else None

    def figures(self) -> dict[str, float]:
        return {
            "gap_min_ns": self.least_gap().value * 1e9,
            "runts": len(self.runts),
            "v_disabled_max": self.disabled,
        }


def find_steps(time: np.ndarray, en: np.ndarray, vdd: float, steps: list[Step]) -> list[float]:
    """Return the measured 50% crossing of every scheduled EN step, which must be the only ones."""
    if not steps:
        raise MeasureError("the schedule has no EN steps")
    found = {1: crossings(time, en, 0.5 * vdd, "rise", time[0]), 0: crossings(time, en, 0.5 * vdd, "fall", time[0])}
    measured = []
    for step in steps:
        near = found[step.level][np.abs(found[step.level] - step.time) <= MATCH]
        if len(near) != 1:
            sense = "rise" if step.level else "fall"
            raise MeasureError(f"no EN {sense} within {MATCH * 1e12:g} ps of {step.time * 1e9:.3f} ns ({step.name})")
        measured.append(float(near[0]))

    # Refuse crossings the schedule does not hold, because the run is then of another deck
    extra = len(found[1]) + len(found[0]) - len(steps)
    if extra:
        raise MeasureError(f"EN crosses 50% {len(found[1]) + len(found[0])} times, the schedule has {len(steps)} steps")
    return measured


def pulses(time: np.ndarray, values: np.ndarray, vdd: float, phase: str) -> list[Pulse]:
    """Return every stretch of a phase above 10% of VDD."""
    lo = LOW * vdd
    starts = list(crossings(time, values, lo, "rise", time[0]))
    ends = list(crossings(time, values, lo, "fall", time[0]))
    rose = [True] * len(starts)

    # Close a pulse left open at either end of the run
    if values[0] >= lo:
        starts.insert(0, float(time[0]))
        rose.insert(0, False)
    if len(starts) == len(ends) + 1:
        ends.append(float(time[-1]))
    if len(starts) != len(ends) or any(end < start for start, end in zip(starts, ends)):
        raise MeasureError(f"{phase}: {len(starts)} rises and {len(ends)} falls through 10% do not pair up")

    out = []
    for start, end, up in zip(starts, ends, rose):
        first, last = np.searchsorted(time, [start, end], side="left")
        inside = values[first:last + 1]
        out.append(Pulse(phase, float(start), float(end), float(inside.max()) if len(inside) else lo, up))
    return out


def gaps(by_phase: dict[str, list[Pulse]], en_rises: list[float], start: float) -> list[Gap]:
    """Pair every rise of a phase with the other phase's last fall before it, or with EN's rise."""
    out = []
    for phase, other in (("clk", "clkb"), ("clkb", "clk")):
        for pulse in by_phase[phase]:
            if not pulse.rose:
                continue
            t = pulse.start

            # Count to the other phase's fall while it is still above 10%
            over = [p for p in by_phase[other] if p.start <= t < p.end]
            if over:
                out.append(Gap(phase, t, t - over[0].end, f"{other} fall after it"))
                continue

            reference = max([r for r in en_rises if r <= t], default=start)
            falls = [p.end for p in by_phase[other] if reference <= p.end <= t]
            if falls:
                out.append(Gap(phase, t, t - max(falls), f"{other} fall"))
            else:
                out.append(Gap(phase, t, t - reference, "EN rise"))
    return out


def runts(found: list[Pulse], en_falls: list[float], vdd: float) -> list[Pulse]:
    """Return the pulses that are short or low, leaving out those that EN falling cut short."""
    out = []
    for pulse in found:
        if any(pulse.start <= f <= pulse.end for f in en_falls):
            continue
        if pulse.width < MIN_WIDTH or pulse.peak < HIGH * vdd:
            out.append(pulse)
    return out


def disabled(time: np.ndarray, phases: list[np.ndarray], en_low_from: list[float],
             en_rises: list[float]) -> tuple[float, float]:
    """Return the highest phase voltage, and its time, from SETTLE after each EN fall until EN rises."""
    top = np.maximum.reduce(phases)
    best, best_at = None, None
    for fall in en_low_from:
        begin = fall + SETTLE
        end = min([r for r in en_rises if r > fall], default=float(time[-1]))
        if end <= begin:
            continue
        inside = (time > begin) & (time < end)
        t = np.concatenate(([begin], time[inside], [end]))
        v = np.concatenate(([max(np.interp(begin, time, p) for p in phases)], top[inside],
                            [max(np.interp(end, time, p) for p in phases)]))
        k = int(np.argmax(v))
        if best is None or v[k] > best:
            best, best_at = float(v[k]), float(t[k])
    if best is None:
        raise MeasureError(f"EN is never low for more than {SETTLE * 1e9:g} ns")
    return best, best_at


def measure(raw: Raw, steps: list[Step]) -> Result:
    time = raw.time
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{raw.path}: time does not run forward")
    vdd = float(raw.vector("v(vdd)")[0])
    if not vdd > 0:
        raise MeasureError(f"{raw.path}: VDD is {vdd:g} V")
    en = raw.vector("v(en)")
    phases = {phase: raw.vector(f"v({phase})") for phase in PHASES}

    # Find EN's steps where the schedule puts them
    measured = find_steps(time, en, vdd, steps)
    en_rises = [t for step, t in zip(steps, measured) if step.level]
    en_falls = [t for step, t in zip(steps, measured) if not step.level]

    # Pair the rises and find the runts of both phases
    by_phase = {phase: pulses(time, values, vdd, phase) for phase, values in phases.items()}
    found = sorted(by_phase["clk"] + by_phase["clkb"], key=lambda p: p.start)
    paired = sorted(gaps(by_phase, en_rises, float(time[0])), key=lambda g: g.time)
    if not paired:
        raise MeasureError("neither phase rises through 10% of VDD")

    # Take the highest phase with EN low, counting EN low from the start as a fall there
    low_from = ([float(time[0])] if en[0] < 0.5 * vdd else []) + en_falls
    high, high_at = disabled(time, list(phases.values()), low_from, en_rises)

    return Result(vdd, list(zip(steps, measured)), found, paired, runts(found, en_falls, vdd), high, high_at)
