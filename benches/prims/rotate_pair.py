"""Pair rotated by 180 degrees"""

from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as kdb

from natep.check import layout as layoutcheck
from natep.layout.draw import write_gds


class RotateError(Exception):
    pass


def rotate(source: Path, out: Path) -> Path:
    """Write out/CELL.gds, the cell of source/CELL.gds rotated about its box's centre, and copy its SPICE."""
    cell_name = source.name
    gds = source / f"{cell_name}.gds"
    spice = source / f"{cell_name}.spice"

    # Refuse a missing input and an output over the source
    for path in (gds, spice):
        if not path.is_file():
            raise RotateError(f"{path} is missing")
    if out.resolve() == source.resolve():
        raise RotateError(f"{out} is the source folder; write the rotated copy to a folder of its own")

    # Read the one top cell
    try:
        layout, top = layoutcheck.read(gds)
    except layoutcheck.LayoutError as e:
        raise RotateError(str(e)) from None
    if top.name != cell_name:
        raise RotateError(f"{gds} must hold one top cell {cell_name}, not {top.name}")
    box = top.bbox()
    if box.empty():
        raise RotateError(f"{gds} draws nothing")

    # Rotate every shape and label, then shift the box back onto its centre
    top.transform(kdb.Trans(kdb.Trans.R180, kdb.Vector(box.left + box.right, box.bottom + box.top)))

    # Write the GDS and copy the SPICE
    out.mkdir(parents=True, exist_ok=True)
    written = out / f"{cell_name}.gds"
    write_gds(layout, str(written))
    shutil.copyfile(spice, out / f"{cell_name}.spice")
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Copy a built cell with its layout rotated by 180 degrees.")
    parser.add_argument("source", nargs="?", default="build/pair", help="folder of the built cell, named as the cell")
    parser.add_argument("out", nargs="?", help="folder to write (default: SOURCE_rot180)")
    args = parser.parse_args(argv)
    source = Path(args.source)
    out = Path(args.out) if args.out else source.with_name(source.name + "_rot180")
    try:
        written = rotate(source, out)
    except RotateError as e:
        print(f"rotate_pair: {e}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
