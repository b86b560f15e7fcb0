"""NOC en_step figures."""

from __future__ import annotations

import os
import sys
from pathlib import Path

# Import the working copy's natep and the bench writer, since signoff runs this from the project's root
HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import make_en_step  # noqa: E402
from natep.measure import raw as rawfile  # noqa: E402
from natep.measure.en_step import Step, measure  # noqa: E402
from natep.measure.tran import MeasureError  # noqa: E402


def schedule() -> list[Step]:
    """Return the EN steps of the bench in seconds."""
    return [Step(s.time * 1e-9, s.level, s.name) for s in make_en_step.plan()[1]]


def after(result, t: float) -> str:
    step = result.step_before(t)
    return f"after '{step.name}'" if step else "before the first EN step"


def report(result):
    """Print where each figure comes from."""
    cases = {}
    for gap in result.gaps:
        step = result.step_before(gap.time)
        name = step.name if step else "start"
        if name not in cases or gap.value < cases[name].value:
            cases[name] = gap
    for name, gap in cases.items():
        print(f"en_step: least gap {gap.value * 1e9:.3f} ns after '{name}', {gap.phase} rise at "
              f"{gap.time * 1e9:.3f} ns paired with the {gap.paired}")

    gap = result.least_gap()
    print(f"en_step: least gap of the run {gap.value * 1e9:.3f} ns, {gap.phase} rise at {gap.time * 1e9:.3f} ns "
          f"{after(result, gap.time)}")
    for pulse in result.runts:
        print(f"en_step: runt on {pulse.phase} from {pulse.start * 1e9:.3f} ns, {pulse.width * 1e9:.3f} ns wide, "
              f"peak {pulse.peak:.3f} V, {after(result, pulse.start)}")
    print(f"en_step: highest phase with EN low {result.disabled:.4f} V at {result.disabled_at * 1e9:.3f} ns "
          f"{after(result, result.disabled_at)}")


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("en_step: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / make_en_step.RAW

    # Read the waveforms and find every scheduled EN step in them
    try:
        print(f"en_step: reading {path}")
        raw = rawfile.read(path)
        print(f"en_step: {len(raw.time)} points, {raw.time[0]:g} to {raw.time[-1]:g} s")
        result = measure(raw, schedule())
    except (rawfile.RawError, MeasureError) as e:
        print(f"en_step: {e}", file=sys.stderr)
        return 2
    cases = {s.case for s in make_en_step.plan()[1] if s.case}
    print(f"en_step: {len(result.steps)} EN steps found where scheduled, {len(cases)} cases, VDD {result.vdd:g} V")

    report(result)
    figures = result.figures()
    print(f"gap_min_ns = {figures['gap_min_ns']:.6g}")
    print(f"runts = {figures['runts']}")
    print(f"v_disabled_max = {figures['v_disabled_max']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
