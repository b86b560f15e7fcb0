"""NOC wiring capacitance on the gap paths"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

# Import the working copy's natep
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from natep.blocks.noc import Noc  # noqa: E402
from natep.noise import jitter, sources  # noqa: E402
from natep.noise.density import NoiseError  # noqa: E402
from natep.sim.config import SimError  # noqa: E402
from natep.sim.extracted import wiring_capacitance  # noqa: E402

CELL = "noc"


def path_nets(block) -> list[str]:
    """Return the nets of both gap paths, each once, in path order."""
    nets = []
    for falling, rising in jitter.paths(block).values():
        nets += [edge.net for edge in falling + rising if edge.net not in nets]
    return nets


def main() -> int:
    parser = argparse.ArgumentParser(description="extracted wiring capacitance of each net on the NOC's gap paths")
    parser.add_argument("--extracted", default="build/extracted/noc.spice", help="netlist from signoff extract")
    parser.add_argument("--schematic", help="schematic netlist to copy with the wiring lumped on the path nets")
    parser.add_argument("-o", dest="out", help="where the copy goes")
    args = parser.parse_args()
    if bool(args.schematic) != bool(args.out):
        parser.error("--schematic and -o go together")

    # Read the block as built and its extracted wiring
    params = json.loads((ROOT / "build" / "noc" / "noc.json").read_text())["params"]
    nets = path_nets(Noc(name=CELL, **params))
    found = wiring_capacitance(Path(args.extracted).read_text(), args.extracted)
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise SimError(f"{args.extracted}: no wiring on {', '.join(missing)}")

    # Print each net's share
    print(f"{'net':8} {'to supplies (fF)':>17} {'to other nets (fF)':>19}")
    for net in nets:
        wire = found[net.lower()]
        print(f"{net:8} {wire['supply'] * 1e15:17.2f} {wire['coupling'] * 1e15:19.2f}")

    # Lump each path net's wiring to ground in a copy of the schematic
    if args.schematic:
        added = ["* extracted wiring of the gap paths, lumped to ground"]
        added += [f"Cwire_{net.lower()} {net} 0 {sum(found[net.lower()].values()):.4e}" for net in nets]
        Path(args.out).write_text(sources.insert(Path(args.schematic).read_text(), CELL, added))
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, NoiseError, OSError, KeyError, ValueError) as error:
        print(f"wiring_caps: {error}", file=sys.stderr)
        sys.exit(1)
