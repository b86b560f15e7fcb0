"""Clock phase figures from a transient."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from natep.measure.raw import Raw

# Figures in the units the bench prints
TIME_FIGURES = ("gap_clk_clkb", "gap_clkb_clk", "rise_clk", "fall_clk", "rise_clkb", "fall_clkb")
RATIO_FIGURES = ("duty_clk", "duty_clkb", "idd_avg")
LEAST = ("gap_clk_clkb", "gap_clkb_clk", "duty_clk", "duty_clkb")
GREATEST = ("rise_clk", "fall_clk", "rise_clkb", "fall_clkb", "idd_avg")
UNITS = {**{name: "ns" for name in TIME_FIGURES}, "duty_clk": "%", "duty_clkb": "%", "idd_avg": "uA"}


class MeasureError(Exception):
    """A figure that cannot be measured from the waveforms."""


@dataclass(frozen=True)
class Window:
    t_start: float      # s
    period: float       # s
    periods: int
    vdd: float          # V

    def __post_init__(self):
        if not (self.period > 0 and self.periods >= 1 and self.vdd > 0 and self.t_start >= 0):
            raise MeasureError(f"window makes no sense: {self}")


def crossings(time: np.ndarray, values: np.ndarray, level: float, edge: str, after: float) -> np.ndarray:
    """Return the times at which values cross level on a rising or falling edge, from after on."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge}")
    keep = time >= after
    t, v = time[keep], values[keep]
    if len(t) < 2:
        return np.empty(0)

    # Take sides as ngspice's meas does, so both count the same edges. A sample exactly on
    # the level crosses it, whichever side the previous sample was on.
    above = v > level
    above[0] = v[0] >= level
    for index in np.flatnonzero(v == level):
        if index > 0:
            above[index] = not above[index - 1]

    # Interpolate linearly between the samples on either side
    changed = np.flatnonzero(above[1:] != above[:-1]) + 1
    ends = changed[above[changed]] if edge == "rise" else changed[~above[changed]]
    starts = ends - 1
    span = v[ends] - v[starts]
    safe = np.where(span == 0, 1.0, span)
    fraction = np.where(span == 0, 1.0, (level - v[starts]) / safe)
    return t[starts] + fraction * (t[ends] - t[starts])


def integral(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Return the trapezoid integral of values over [start, stop], ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"integral over {start:g} to {stop:g} s, outside the {time[0]:g} to {time[-1]:g} s run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def nth(found: np.ndarray, k: int, what: str) -> float:
    """Return the k-th of the crossings found, counting from 1."""
    if len(found) < k:
        raise MeasureError(f"{what}: {len(found)} crossings after t_start, {k} needed")
    return float(found[k - 1])


def edge_time(time: np.ndarray, values: np.ndarray, vdd: float, after: float, k: int, edge: str, name: str) -> float:
    """Return the k-th rise from 10% to 90% (or fall from 90% to 10%) after a time, in s."""
    lo, hi = 0.1 * vdd, 0.9 * vdd

    # Count edges at the far level, then step back to the last crossing of the near one
    far, near = (hi, lo) if edge == "rise" else (lo, hi)
    end = nth(crossings(time, values, far, edge, after), k, f"{name} {edge} through {far / vdd:.0%}")
    starts = crossings(time, values, near, edge, after)
    starts = starts[starts < end]
    if not len(starts):
        raise MeasureError(f"{name} {edge}: no crossing of {near / vdd:.0%} between t_start and {end:g} s")
    return end - float(starts[-1])


def per_period(raw: Raw, window: Window) -> dict[str, list[float]]:
    """Return each figure of every measured period, in the bench's units."""
    time = raw.time
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{raw.path}: time runs backwards")
    phases = {"clk": raw.vector("v(clk)"), "clkb": raw.vector("v(clkb)")}
    supply = raw.vector("i(vdd)")
    lo, mid = 0.1 * window.vdd, 0.5 * window.vdd

    result: dict[str, list[float]] = {name: [] for name in UNITS}
    for k in range(1, window.periods + 1):
        # Non-overlap gaps at 10%
        for first, second in (("clk", "clkb"), ("clkb", "clk")):
            down = nth(crossings(time, phases[first], lo, "fall", window.t_start), k, f"{first} fall through 10%")
            up = nth(crossings(time, phases[second], lo, "rise", window.t_start), k, f"{second} rise through 10%")
            result[f"gap_{first}_{second}"].append((up - down) * 1e9)

        for phase, values in phases.items():
            # Pulse width at 50%
            up = nth(crossings(time, values, mid, "rise", window.t_start), k, f"{phase} rise through 50%")
            down = nth(crossings(time, values, mid, "fall", up), 1, f"{phase} fall through 50% after rise {k}")
            result[f"duty_{phase}"].append(100 * (down - up) / window.period)

            # Edges between 10% and 90%
            for edge in ("rise", "fall"):
                span = edge_time(time, values, window.vdd, window.t_start, k, edge, phase)
                result[f"{edge}_{phase}"].append(span * 1e9)

        # Mean supply current, which flows out of Vdd's positive node
        start = window.t_start + (k - 1) * window.period
        charge = integral(time, supply, start, start + window.period)
        result["idd_avg"].append(-1e6 * charge / window.period)
    return result


def worst(name: str, values: list[float]) -> float:
    """Return the least of a gap or duty, the greatest of an edge or current."""
    if not values:
        raise MeasureError(f"{name}: no periods measured")
    if name in LEAST:
        return min(values)
    if name in GREATEST:
        return max(values)
    raise MeasureError(f"{name}: not a figure of the tran bench")


def figures(raw: Raw, window: Window) -> dict[str, float]:
    """Return each figure at its worst period."""
    return {name: worst(name, values) for name, values in per_period(raw, window).items()}
