"""NOC tran bench re-measurement."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

# Keep numpy to one thread, because signoff runs this after every run at once
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# Import the working copy's natep, since signoff runs this from the project's root
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from natep.measure import raw as rawfile  # noqa: E402
from natep.measure.tran import TIME_FIGURES, RATIO_FIGURES, UNITS, MeasureError, Window, figures  # noqa: E402

TIME_LIMIT_PS = 5.0
RATIO_LIMIT_PCT = 0.5
WINDOW = ("t_start", "period", "periods", "vdd")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class Refused(Exception):
    """An input that stops the re-measurement."""


def read_meas(path: Path) -> dict[str, float]:
    """Return every name = number line of the bench's tran.meas; any other line is refused."""
    try:
        text = path.read_text()
    except OSError as e:
        raise Refused(f"{path}: cannot read ({e.strerror})") from None
    values: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise Refused(f"{path} line {number}: not a name = number line: {line.strip()[:60]!r}")
        name = match.group(1)
        if name in values:
            raise Refused(f"{path} line {number}: {name} given twice")
        if name not in UNITS and name not in WINDOW:
            raise Refused(f"{path} line {number}: {name} has no re-measurement")
        values[name] = float(match.group(2))
    missing = [name for name in (*UNITS, *WINDOW) if name not in values]
    if missing:
        raise Refused(f"{path}: no line for {', '.join(missing)}")
    return values


def window(meas: dict[str, float]) -> Window:
    periods = meas["periods"]
    if periods != int(periods):
        raise Refused(f"periods is {periods:g}, not a count")
    try:
        return Window(meas["t_start"], meas["period"], int(periods), meas["vdd"])
    except MeasureError as e:
        raise Refused(str(e)) from None


def compare(mine: dict[str, float], bench: dict[str, float]) -> tuple[float, float, list[str]]:
    """Return the worst time difference (ps), the worst relative difference (%) and each figure past its limit."""
    worst_ps, worst_pct, failures = 0.0, 0.0, []
    for name in TIME_FIGURES:
        difference = abs(mine[name] - bench[name]) * 1e3
        worst_ps = max(worst_ps, difference)
        if difference > TIME_LIMIT_PS:
            failures.append(f"{name} differs by {difference:.3g} ps (bench {bench[name]:.6g} ns, "
                            f"numpy {mine[name]:.6g} ns), limit {TIME_LIMIT_PS:g} ps")
    for name in RATIO_FIGURES:
        if mine[name] == bench[name]:
            difference = 0.0
        elif bench[name] == 0:
            difference = math.inf
        else:
            difference = 100 * abs(mine[name] - bench[name]) / abs(bench[name])
        worst_pct = max(worst_pct, difference)
        if difference > RATIO_LIMIT_PCT:
            failures.append(f"{name} differs by {difference:.3g} % (bench {bench[name]:.6g} {UNITS[name]}, "
                            f"numpy {mine[name]:.6g} {UNITS[name]}), limit {RATIO_LIMIT_PCT:g} %")
    return worst_ps, worst_pct, failures


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("remeasure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    # Read the bench's figures and waveforms
    try:
        bench = read_meas(folder / "tran.meas")
        print(f"remeasure: reading {folder / 'tran.raw'}")
        raw = rawfile.read(folder / "tran.raw")
        print(f"remeasure: {len(raw.time)} points, {raw.time[0]:g} to {raw.time[-1]:g} s")
        mine = figures(raw, window(bench))
    except (Refused, rawfile.RawError, MeasureError) as e:
        print(f"remeasure: {e}", file=sys.stderr)
        return 2

    # Compare, print the two worst differences, and name every figure past its limit
    worst_ps, worst_pct, failures = compare(mine, bench)
    print(f"remeasure_worst_ps = {worst_ps:.6g}")
    print(f"remeasure_worst_pct = {worst_pct:.6g}")
    for failure in failures:
        print(f"remeasure: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
