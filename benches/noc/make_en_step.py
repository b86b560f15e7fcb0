"""NOC EN step bench writer."""

from __future__ import annotations

import sys
from dataclasses import dataclass

# Times in ns. Every event is the 50% point of a 100 ps edge.
PERIOD = 50.0
HALF = PERIOD / 2
EDGE = 0.1
FIRST_CLKIN_RISE = 25.0
STEP = "1p"
# Largest internal step. Against 10 ps, 50 ps moved the least gap by 2 ps at ff -40 C and
# ran in a fifth of the time.
MAX_STEP = "50p"
LOAD = "1p"
RAW = "en_step.raw"
SAVED = ("v(clk)", "v(clkb)", "v(en)", "v(vdd)")

# EN stays high for three periods after a rise and low for one after a fall
HIGH_PERIODS = 3
LOW_PERIODS = 1

# EN rises this long before a CLKIN edge
RISE_OFFSETS = (0.4, 0.8, 1.2, 2.0)

# Every low pulse ends 1.2 ns before a CLKIN rise, with CLKINB still high. An EN that
# reached the NANDs there without waiting for CLKINB would split a pulse into two.
LOW_PULSES = (1.0, 3.0, 10.0)
PULSE_END = 1.2

# CLKIN is held at one level for STOP, and EN falls STOP_FALL after the hold begins
STOP = 100.0
STOP_FALL = 37.5


@dataclass(frozen=True)
class Step:
    time: float     # ns
    level: int      # EN after the edge
    name: str
    case: str       # the case the edge belongs to, empty for a plain enable or disable


class Clock:
    """CLKIN as (time, level) pairs from t = 0, low at first, laid down one edge at a time."""

    def __init__(self):
        self.wave = [(0.0, 0)]
        self.next = FIRST_CLKIN_RISE

    def edge(self, level: int | None, earliest: float, hold: float = HALF) -> float:
        """Lay down edges up to the first one to level (either with None) at or after earliest.

        That edge's level then lasts for hold, and its time is returned.
        """
        while True:
            t, v = self.next, 1 - self.wave[-1][1]
            found = (level is None or v == level) and t >= earliest
            self.wave.append((t, v))
            self.next = t + (hold if found else HALF)
            if found:
                return t

    def mid_half(self, earliest: float, level: int | None = None) -> float:
        """Return the first middle of a half period (of CLKIN at level) at or after earliest."""
        return self.edge(level, earliest - HALF / 2) + HALF / 2

    def run_until(self, stop: float):
        while self.next < stop:
            self.edge(None, self.next)


def plan() -> tuple[list, list[Step], float]:
    """Return the CLKIN wave, the EN steps and the stop time of the bench."""
    clock = Clock()
    steps: list[Step] = []

    def rise(t, name, case=""):
        steps.append(Step(round(t, 6), 1, name, case))

    def fall(t, name, case=""):
        steps.append(Step(round(t, 6), 0, name, case))

    def disable_after(t: float, name: str) -> float:
        """Fall mid-way through a half period after the high time, and return the next free time."""
        down = clock.mid_half(t + HIGH_PERIODS * PERIOD)
        fall(down, f"fall after {name}")
        return down + LOW_PERIODS * PERIOD

    # Start one period after t = 0, with EN low from the operating point on
    now = PERIOD

    # Rise just before each CLKIN edge
    for level, word in ((1, "rise"), (0, "fall")):
        for offset in RISE_OFFSETS:
            name = f"rise {offset:g} ns before CLKIN {word}"
            t = clock.edge(level, now + offset) - offset
            rise(t, name, name)
            now = disable_after(t, name)

    # Rise with CLKINB rising
    name = "rise at CLKIN fall"
    t = clock.edge(0, now)
    rise(t, name, name)
    now = disable_after(t, name)

    # Rise and fall mid-way through each half period
    for level, word in ((1, "high"), (0, "low")):
        up_name, down_name = f"rise mid CLKIN {word}", f"fall mid CLKIN {word}"
        t = clock.mid_half(now, level)
        rise(t, up_name, up_name)
        down = clock.mid_half(t + HIGH_PERIODS * PERIOD, level)
        fall(down, down_name, down_name)
        now = down + LOW_PERIODS * PERIOD

    # Fall with CLKIN stopped, and keep EN low for a period once it runs again
    for level, word in ((1, "high"), (0, "low")):
        name = f"fall with CLKIN stopped {word}"
        t = clock.mid_half(now)
        rise(t, f"rise before {name}")
        held = clock.edge(level, t + HIGH_PERIODS * PERIOD, hold=STOP)
        fall(held + STOP_FALL, name, name)
        now = held + STOP + LOW_PERIODS * PERIOD

    # Pulse EN low, each pulse ending just before a CLKIN rise
    t = clock.mid_half(now)
    rise(t, "rise before the low pulses")
    for width in LOW_PULSES:
        name = f"low pulse {width:g} ns"
        edge = clock.edge(1, t + HIGH_PERIODS * PERIOD + width + PULSE_END)
        t = edge - PULSE_END
        fall(t - width, f"{name}, fall", name)
        rise(t, f"{name}, rise", name)
    stop = disable_after(t, "the low pulses")

    clock.run_until(stop)
    return clock.wave, steps, stop


def en_wave(steps: list[Step]) -> list:
    return [(0.0, 0)] + [(s.time, s.level) for s in steps]


def ns(t: float) -> str:
    return f"{round(t, 4):.4f}".rstrip("0").rstrip(".") + "n"


def pwl(name: str, node: str, wave: list) -> list[str]:
    """Return a PWL source of 100 ps edges centred on each change of the wave."""
    high = "{vdd}"
    lines = [f"{name} {node} 0 pwl(0 {high if wave[0][1] else 0}"]
    for (t, v), (_, before) in zip(wave[1:], wave):
        lines.append(f"+ {ns(t - EDGE / 2)} {high if before else 0} {ns(t + EDGE / 2)} {high if v else 0}")
    lines.append("+ )")
    return lines


def deck() -> str:
    clkin, steps, stop = plan()
    saved = " ".join(SAVED)
    out = [
        "* NOC EN steps against CLKIN, generated by benches/noc/make_en_step.py",
        "Vdd vdd 0 {vdd}",
        "* Sources and loads of the bench",
        *pwl("Vclkin", "clkin", clkin),
        *pwl("Ven", "en", en_wave(steps)),
        f"Cclk clk 0 {LOAD}",
        f"Cclkb clkb 0 {LOAD}",
        "Xdut clkin en clk clkb vdd 0 noc",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {STEP} {ns(stop)} 0 {MAX_STEP}",
        f"write {RAW} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    # Print the deck, or with --plan its EN steps
    args = sys.argv[1:]
    if args == ["--plan"]:
        for s in plan()[1]:
            print(f"{s.time:10.3f} ns  EN {'rises' if s.level else 'falls'}  {s.name}")
    elif not args:
        print(deck(), end="")
    else:
        sys.exit("usage: make_en_step.py [--plan]")
