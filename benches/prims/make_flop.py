"""Flop and synchroniser bench writer."""

from __future__ import annotations

# Times in ns. Every input is a source inverted and shaped by inv_1, and each event
# below is the start of its 50 ps source edge.
EDGE = 0.05
PERIOD = 10.0
HALF = PERIOD / 2
STEP = "1p"
MAX_STEP = "10p"
LOADS = 4

# Sampling of Q: before every clock edge, and after every change of D or CLRB
BEFORE_EDGE = 0.25
AFTER_D = 1.0
AFTER_CLEAR = 1.5

# Running clock of the flop bench: D is captured at each rising edge and takes
# another value mid-way through the high phase, held across the falling edge
CAPTURED = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]
MID_HIGH = [0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0]

# Named edges of the CLK-to-Q delays, where Q rises and where it falls
TCQ_RISE_EDGE = 40.0
TCQ_FALL_EDGE = 60.0

# Clears of the flop bench, each with Q high before it: with the clock stopped high
# (released while CLK is still high), and with the clock stopped low
CLEAR_STOPPED_HIGH = (175.0, 180.0)
CLEAR_STOPPED_LOW = (200.0, 205.0)
FLOP_STOP = 268.0

# EN rises and falls of the synchroniser bench; its clock runs throughout
SYNC_EDGES = 13
EN_RISE_LOW = 27.5
EN_FALL_HIGH = 62.5
EN_RISE_HIGH = 82.5
EN_FALL_LOW = 117.5
SYNC_STOP = 132.0


def level(wave, t: float) -> int:
    """Return a wave's level at t, where a wave is a list of (time, level) from t = 0."""
    return [v for when, v in wave if when <= t][-1]


def rises(wave) -> list[float]:
    return [t for (t, v), (_, before) in zip(wave[1:], wave) if v and not before]


def falls(wave) -> list[float]:
    return [t for (t, v), (_, before) in zip(wave[1:], wave) if before and not v]


def changes(wave) -> list[float]:
    return [t for t, _ in wave[1:]]


def flop_waves():
    """Return the CLK, D and CLRB waves of the flop bench."""
    clk, d, clrb = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]

    def set_d(t, v):
        if d[-1][1] != v:
            d.append((t, v))

    # Release the start-up clear with the clock low
    clrb.append((4.0, 1))

    # Run the clock with D changing in both phases
    for k, (captured, mid) in enumerate(zip(CAPTURED, MID_HIGH)):
        edge = PERIOD * (k + 1)
        set_d(edge - HALF / 2, captured)
        clk += [(edge, 1), (edge + HALF, 0)]
        set_d(edge + HALF / 2, mid)

    # Stop the clock high with Q high, and clear and release it there
    set_d(167.5, 1)
    clk += [(170.0, 1), (185.0, 0)]
    clrb += [(CLEAR_STOPPED_HIGH[0], 0), (CLEAR_STOPPED_HIGH[1], 1)]

    # Stop the clock low with Q high, and clear and release it there
    clk += [(190.0, 1), (195.0, 0)]
    clrb += [(CLEAR_STOPPED_LOW[0], 0), (CLEAR_STOPPED_LOW[1], 1)]
    clk += [(220.0, 1), (225.0, 0)]

    # Clear across a rising edge, released while CLK is high
    set_d(227.5, 0)
    clk += [(230.0, 1), (235.0, 0)]
    set_d(237.5, 1)
    for edge in (240.0, 250.0, 260.0):
        clk += [(edge, 1), (edge + HALF, 0)]
    clrb += [(247.5, 0), (252.5, 1)]
    return clk, d, clrb


def expected_q(clk, d, clrb, t: float) -> int:
    """Return Q of an ideal positive-edge flop with an active-low clear at t."""
    if not level(clrb, t):
        return 0
    released = max([r for r in rises(clrb) if r <= t], default=0.0)
    edges = [e for e in rises(clk) if released < e <= t]
    return level(d, edges[-1]) if edges else 0


def flop_samples(clk, d, clrb) -> list[tuple[float, int]]:
    """Return each sample time of Q with its expected level."""
    times = {e - BEFORE_EDGE for e in rises(clk) + falls(clk)}
    times |= {t + AFTER_D for t in changes(d)}
    times |= {t + AFTER_CLEAR for t in changes(clrb)}
    return [(t, expected_q(clk, d, clrb, t)) for t in sorted(times)]


def check_flop_plan(clk, d, clrb) -> None:
    """Refuse a plan where D or CLRB moves near a rising edge, or Q does not toggle at the named edges."""
    for edge in rises(clk):
        for t in changes(d) + changes(clrb):
            assert abs(t - edge) >= 1.0, f"event at {t} ns is within 1 ns of the rising edge at {edge} ns"
    for t0, t1 in (CLEAR_STOPPED_HIGH, CLEAR_STOPPED_LOW):
        assert expected_q(clk, d, clrb, t0 - BEFORE_EDGE) == 1, f"Q is not high before the clear at {t0} ns"
    stopped = [level(clk, t) for t in CLEAR_STOPPED_HIGH] + [level(clk, t) for t in CLEAR_STOPPED_LOW]
    assert stopped == [1, 1, 0, 0]
    for edge, before, after in ((TCQ_RISE_EDGE, 0, 1), (TCQ_FALL_EDGE, 1, 0)):
        assert expected_q(clk, d, clrb, edge - BEFORE_EDGE) == before
        assert expected_q(clk, d, clrb, edge + 1.0) == after


def pwl(name: str, node: str, wave, stop: float) -> list[str]:
    """Return a PWL source that drives the complement of the wave, for a shaping inv_1."""
    def volts(v):
        return "0" if v else "{vdd}"

    # Keep the changes that end before the stop time, so the times keep rising
    points = [f"0 {volts(wave[0][1])}"]
    last = wave[0][1]
    for (t, v), (_, before) in zip(wave[1:], wave):
        if t + EDGE >= stop:
            break
        points += [f"{t:g}n {volts(before)}", f"{t + EDGE:g}n {volts(v)}"]
        last = v
    points.append(f"{stop:g}n {volts(last)}")
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[k:k + 6]))
    lines[-1] += ")"
    return lines


def shaped(signal: str, wave, stop: float) -> list[str]:
    return pwl(f"V{signal}", f"{signal}_n", wave, stop) + [f"X{signal} {signal}_n {signal} vdd 0 inv_1"]


def loads(node: str) -> list[str]:
    return [f"Xload_{k} {node} load_{k} vdd 0 inv_1" for k in range(1, LOADS + 1)]


def void_unless(name: str, what: str, floor: str = "0") -> list[str]:
    return [f"if {name} < {floor}", f"  echo {what}: {name} not measured", "  quit 1", "end"]


def worse(figure: str, first: str, second: str) -> list[str]:
    """Return the lines that set figure to the greater of two delays, in ns."""
    return [
        f"let {figure} = {first} * 1e9",
        f"if {second} > {first}",
        f"  let {figure} = {second} * 1e9",
        "end",
    ]


def thresholds() -> list[str]:
    return [
        "let half = 0.5 * v(vdd)[0]",
        "let low = 0.1 * v(vdd)[0]",
        "let high = 0.9 * v(vdd)[0]",
    ]


def flop_deck(flipped=(), stop: float = FLOP_STOP) -> str:
    """Return the flop bench; flipped lists samples whose expected level is inverted (tests only)."""
    clk, d, clrb = flop_waves()
    check_flop_plan(clk, d, clrb)
    samples = flop_samples(clk, d, clrb)
    out = [
        "* D flop function, CLK-to-Q and clear, generated by benches/prims/make_flop.py",
        "Vdd vdd 0 {vdd}",
        "* Sources, each inverted and shaped by inv_1",
        *shaped("clk", clk, stop),
        *shaped("d", d, stop),
        *shaped("clrb", clrb, stop),
        "* Flop under test, Q loaded by four inv_1",
        "Xdut d clk clrb q vdd 0 flop",
        *loads("q"),
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop:g}n 0 {MAX_STEP}",
        *thresholds(),
    ]

    # Sample Q. An undershoot can take Q a little below 0 V, so a missing sample is
    # told by the -1 V it starts from.
    for k, (t, _) in enumerate(samples, 1):
        out += [f"let q_{k} = -1", f"meas tran q_{k} find v(q) at={t:g}n"]

    # Time both CLK-to-Q delays at their named edges and both clears
    delays = [
        ("tcq_rise", "clk", "half", "rise", "half", "rise", TCQ_RISE_EDGE),
        ("tcq_fall", "clk", "half", "rise", "half", "fall", TCQ_FALL_EDGE),
        ("clear_high", "clrb", "half", "fall", "low", "fall", CLEAR_STOPPED_HIGH[0]),
        ("clear_low", "clrb", "half", "fall", "low", "fall", CLEAR_STOPPED_LOW[0]),
    ]
    for name, trig, at, trig_edge, targ_at, targ_edge, t in delays:
        start = f"{t - BEFORE_EDGE:g}n"
        out += [
            f"let {name} = -1",
            f"meas tran {name} trig v({trig}) val=$&{at} td={start} {trig_edge}=1"
            f" targ v(q) val=$&{targ_at} td={start} {targ_edge}=1",
        ]

    # A failed measure leaves its -1, so quit before any figure is printed
    for k, (t, _) in enumerate(samples, 1):
        out += void_unless(f"q_{k}", f"no sample of Q at {t:g} ns", "-0.5")
    for name, *_ in delays:
        out += void_unless(name, "no delay")

    # Count every sample off its expected rail by more than a tenth of the supply
    out.append("let errors = 0")
    for k, (t, want) in enumerate(samples, 1):
        if (k in flipped) != bool(want):
            out.append(f"if q_{k} < high")
        else:
            out.append(f"if q_{k} > low")
        out += ["  let errors = errors + 1", "end"]

    # Print the figures, each delay the worse of its pair, in ns
    out += [
        *worse("tcq_ns", "tcq_rise", "tcq_fall"),
        *worse("clear_ns", "clear_high", "clear_low"),
        "echo errors = $&errors",
        "echo tcq_ns = $&tcq_ns",
        "echo clear_ns = $&clear_ns",
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


def sync_waves():
    """Return the CLK and EN waves of the synchroniser bench."""
    clk = [(0.0, 0)]
    for k in range(1, SYNC_EDGES + 1):
        clk += [(PERIOD * k, 1), (PERIOD * k + HALF, 0)]
    en = [(0.0, 0), (EN_RISE_LOW, 1), (EN_FALL_HIGH, 0), (EN_RISE_HIGH, 1), (EN_FALL_LOW, 0)]
    return clk, en


def sync_deck(stop: float = SYNC_STOP) -> str:
    clk, en = sync_waves()
    assert [level(clk, t) for t in (EN_RISE_LOW, EN_FALL_HIGH, EN_RISE_HIGH, EN_FALL_LOW)] == [0, 1, 1, 0]
    out = [
        "* Two-flop synchroniser latency and clear, generated by benches/prims/make_flop.py",
        "Vdd vdd 0 {vdd}",
        "* Sources, each inverted and shaped by inv_1",
        *shaped("clk", clk, stop),
        *shaped("en", en, stop),
        "* Synchroniser under test, ENS loaded by four inv_1",
        "Xdut en clk ens vdd 0 sync2",
        *loads("ens"),
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop:g}n 0 {MAX_STEP}",
        *thresholds(),
    ]

    # Time every rising edge of CLK
    for k in range(1, SYNC_EDGES + 1):
        out += [f"let clk_{k} = -1", f"meas tran clk_{k} when v(clk)=$&half rise={k}"]

    # Time each EN rise and the ENS rise after it, and each clear
    cases = [("low", EN_RISE_LOW), ("high", EN_RISE_HIGH)]
    for case, t in cases:
        out += [
            f"let en_{case} = -1",
            f"meas tran en_{case} when v(en)=$&half td={t - 1:g}n rise=1",
            f"let ens_{case} = -1",
            f"meas tran ens_{case} when v(ens)=$&half td={t - 1:g}n rise=1",
        ]
    clears = [("clear_high", EN_FALL_HIGH), ("clear_low", EN_FALL_LOW)]
    for name, t in clears:
        out += [
            f"let {name} = -1",
            f"meas tran {name} trig v(en) val=$&half td={t - 1:g}n fall=1 targ v(ens) val=$&low td={t - 1:g}n fall=1",
        ]

    # A failed measure leaves its -1, so quit before any figure is printed
    for k in range(1, SYNC_EDGES + 1):
        out += void_unless(f"clk_{k}", "no clock edge")
    for case, _ in cases:
        out += void_unless(f"en_{case}", "no EN rise") + void_unless(f"ens_{case}", "no ENS rise")
    for name, _ in clears:
        out += void_unless(name, "no clear")

    # Count the rising edges of CLK from each EN rise to the ENS rise after it
    for case, _ in cases:
        out.append(f"let latency_{case} = 0")
        for k in range(1, SYNC_EDGES + 1):
            out += [
                f"if clk_{k} > en_{case}",
                f"  if clk_{k} < ens_{case}",
                f"    let latency_{case} = latency_{case} + 1",
                "  end",
                "end",
            ]

    # Print both latencies, each judged, and the slower clear in ns
    out += [
        *worse("clear_ns", "clear_high", "clear_low"),
        "echo latency_edges = $&latency_low",
        "echo latency_edges = $&latency_high",
        "echo clear_ns = $&clear_ns",
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    # Print a deck: flop.sp, or sync.sp with --sync
    import sys

    print(sync_deck() if sys.argv[1:] == ["--sync"] else flop_deck(), end="")
