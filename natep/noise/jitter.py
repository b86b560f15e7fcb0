"""Gap jitter from a noisy transient, and its hand estimate."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from natep.measure.raw import Raw
from natep.measure.tran import MeasureError, crossings, edge_time, nth
from natep.noise.density import Bias, NoiseError
from natep.noise import sources

GAPS = (("clk", "clkb"), ("clkb", "clk"))


@dataclass(frozen=True)
class Edge:
    net: str        # the stage's output net, as in the block
    kind: str       # stage kind
    edge: str       # rise or fall of the output


def gaps(raw: Raw, t_start: float, periods: int, vdd: float) -> dict[str, list[float]]:
    """Return each gap of every measured period, in s, from the 10% crossings after t_start."""
    if periods < 2:
        raise MeasureError(f"{periods} periods give no spread")
    time = raw.time
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{raw.path}: time runs backwards")
    phases = {"clk": raw.vector("v(clk)"), "clkb": raw.vector("v(clkb)")}
    lo = 0.1 * vdd
    found: dict[str, list[float]] = {}
    for first, second in GAPS:
        downs = crossings(time, phases[first], lo, "fall", t_start)
        values = []
        for k in range(1, periods + 1):
            down = nth(downs, k, f"{first} fall through 10%")
            up = nth(crossings(time, phases[second], lo, "rise", down), 1, f"{second} rise through 10% after fall {k}")
            values.append(up - down)
        found[f"gap_{first}_{second}"] = values
    return found


def spread(values: list[float]) -> float:
    """Return the sample standard deviation."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values give no spread")
    return float(np.std(np.asarray(values), ddof=1))


def paths(block) -> dict[str, tuple[list[Edge], list[Edge]]]:
    """Return, for each gap, the stage edges from the common feedback net to the falling and the rising phase.

    A gap starts where one side's chain output rises: that net turns its own driver's
    phase off and releases the other side's NAND. Every stage inverts.
    """
    stages = sources.stages(block)

    def driven_by(net: str) -> list:
        return [(instance, kind) for instance, kind in stages
                if net in [node for pin, node in instance.conns.items() if pin not in ("Y", "VDD", "VSS")]]

    def walk(stage, edge: str, stop: str) -> list[Edge]:
        walked: list[Edge] = []
        for _ in range(len(stages)):
            instance, kind = stage
            edge = "fall" if edge == "rise" else "rise"
            walked.append(Edge(instance.conns["Y"], kind, edge))
            if walked[-1].net == stop:
                return walked
            # A chain's output also releases the other NAND, which starts the next gap
            fans = [fan for fan in driven_by(walked[-1].net) if fan[1] != "nand" or walked[-1].kind != "delay"]
            if len(fans) != 1:
                raise NoiseError(f"net {walked[-1].net} drives {len(fans)} stages on the way to {stop}")
            stage = fans[0]
        raise NoiseError(f"no path to {stop}")

    found = {}
    for side, own, other in (("A", "CLK", "CLKB"), ("B", "CLKB", "CLK")):
        fans = driven_by(f"FB_{side}")
        drivers = [fan for fan in fans if fan[1] == "drv1"]
        nands = [fan for fan in fans if fan[1] == "nand"]
        if len(fans) != 2 or len(drivers) != 1 or len(nands) != 1:
            raise NoiseError(f"FB_{side} drives {len(fans)} stages, not its driver and the other NAND")
        found[f"gap_{own.lower()}_{other.lower()}"] = (walk(drivers[0], "rise", own), walk(nands[0], "rise", other))
    return found


def edge_variance(density: float, span: float, current: float) -> float:
    """Return sigma_t^2 = S * dt / (2 I^2) of one edge, in s^2."""
    if not (density > 0 and span > 0 and current > 0):
        raise NoiseError(f"edge needs positive S, dt and I, not {density!r}, {span!r}, {current!r}")
    return density * span / (2 * current ** 2)


def hand_estimate(edges: list[Edge], densities: dict[str, float], bias: dict[str, Bias],
                  spans: dict[tuple[str, str], float]) -> float:
    """Return the rms gap jitter of a path's edges, in s."""
    total = 0.0
    for edge in edges:
        current = bias[edge.kind].irise if edge.edge == "rise" else bias[edge.kind].ifall
        total += edge_variance(densities[edge.kind], spans[(edge.net, edge.edge)], current)
    return math.sqrt(total)


def transition(raw: Raw, node: str, edge: str, vdd: float, after: float) -> float:
    """Return a net's first 10-90% transition time after a time, in s."""
    return edge_time(raw.time, raw.vector(node), vdd, after, 1, edge, node)


def floor_ratio(noisy: dict[str, float], floor: dict[str, float]) -> float:
    """Return the largest ratio of a gap's spread with the sources at zero to its noisy spread."""
    if not noisy or set(noisy) != set(floor):
        raise NoiseError(f"noisy gaps {sorted(noisy)} and floor gaps {sorted(floor)} differ")
    if any(value <= 0 for value in noisy.values()):
        raise NoiseError("a noisy gap has no spread, so the floor cannot be judged against it")
    return max(floor[gap] / noisy[gap] for gap in noisy)


def hand_ratio(noisy: dict[str, float], estimates: dict[str, float]) -> float:
    """Return the rms of the simulated spreads over the rms of their hand estimates."""
    if not noisy or set(noisy) != set(estimates) or any(value <= 0 for value in estimates.values()):
        raise NoiseError("hand estimates must be positive and name the simulated gaps")
    return math.sqrt(sum(value ** 2 for value in noisy.values()) / sum(value ** 2 for value in estimates.values()))
