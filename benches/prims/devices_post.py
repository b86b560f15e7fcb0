"""Hand values of the device benches."""

from __future__ import annotations

import os
import sys
from pathlib import Path

# Import the working copy's natep, since signoff runs this from the project's root
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from natep.measure import devices  # noqa: E402


def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] not in devices.BENCHES:
        print(f"usage: devices_post.py {'|'.join(devices.BENCHES)}", file=sys.stderr)
        return 2
    bench = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"

    # Read the run's figures and work out the hand values at its corner
    try:
        corner = devices.corner_from(os.environ)
        print(f"{bench}: reading {log} at {corner.process}, res {corner.res}, cap {corner.cap}, {corner.temp:g} C")
        if not log.is_file():
            raise devices.DeviceError(f"no run output {log}")
        found, notes = devices.figures(bench, log.read_text(errors="replace"), corner)
    except devices.DeviceError as e:
        print(f"{bench}: {e}", file=sys.stderr)
        return 2

    for note in notes:
        print(note)
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
