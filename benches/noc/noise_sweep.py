"""NOC static-case sweep over the noise sample time"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# Import the working copy's natep
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from natep.noise import density, run, static  # noqa: E402
from natep.sim import config as simconfig  # noqa: E402
from natep.sim import deck as simdeck  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description="static case of every stage kind at one corner, for each NT")
    parser.add_argument("--corner", required=True, help="a corner of signoff/noc.toml")
    parser.add_argument("--nt", required=True, help="sample times in ps, comma-separated")
    parser.add_argument("--seeds", default="1", help="noise seeds, comma-separated, each run at every NT")
    parser.add_argument("-o", dest="out", required=True, help="run folder")
    args = parser.parse_args()

    corners = {corner.name: corner for corner in simconfig.load(ROOT, "noc").corners}
    if args.corner not in corners:
        parser.error(f"corner {args.corner} is not one of {', '.join(corners)}")
    try:
        times = [float(word) * 1e-12 for word in args.nt.split(",")]
    except ValueError:
        parser.error(f"--nt {args.nt!r} is not a list of numbers")
    try:
        seeds = [int(word) for word in args.seeds.split(",")]
    except ValueError:
        parser.error(f"--seeds {args.seeds!r} is not a list of whole numbers")
    corner = corners[args.corner]
    header = simdeck.header(corner)
    schematic = ROOT / "build" / "noc" / "noc.spice"

    # Start-up file of the run folder, the same as signoff's
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(simdeck.spiceinit(ROOT))
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())

    print(f"{args.corner}: .noise of every stage kind", flush=True)
    densities = run.stage_noise(folder, header, schematic)[0]
    for nt in times:
        for seed in seeds:
            cases = static.run(folder, header, schematic, densities, nt, seed)
            ratios = "  ".join(f"{case.kind} {case.ratio:.3f}{'' if case.matches else ' out'}" for case in cases)
            print(f"{args.corner} NT {nt * 1e12:g} ps seed {seed}: {ratios}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.RunError, density.NoiseError, simconfig.SimError, OSError) as error:
        print(f"noise_sweep: {error}", file=sys.stderr)
        sys.exit(1)
