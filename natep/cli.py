"""The `natep` command.

    natep prim inv  --wn 0.42 --wp 0.84 --l 0.15 --fingers 1 [--name NAME] [--kit sky130] -o DIR
    natep prim nand --inputs 2 --wn 0.84 --wp 0.84 --l 0.15 [--name NAME] [--kit sky130] -o DIR
    natep prim nfet --w 1 --l 0.15 --fingers 2 [--name NAME] [--kit sky130] -o DIR   (pfet alike)
    natep signoff BLOCK

Every error is one line on stderr and exit status 2, with nothing written.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

EXIT_USAGE = 2


class Usage(Exception):
    """A bad parameter or output folder; the message is one line."""


class _Parser(argparse.ArgumentParser):
    """argparse with one-line errors: argparse's own would print the usage first."""

    def error(self, message):
        one = " ".join(str(message).split())
        sys.stderr.write(f"{self.prog}: {one}\n")
        sys.exit(EXIT_USAGE)


def _one_line(e: BaseException) -> str:
    return " ".join(str(e).split()) or type(e).__name__


def _out_dir(path: str) -> Path:
    """Refuse an output folder that cannot be written, before anything is made."""
    out = Path(path)
    if out.exists() and not out.is_dir():
        raise Usage(f"-o {path} is not a folder")
    parent = out.absolute().parent
    if not parent.is_dir():
        raise Usage(f"-o {path}: its parent folder {parent} does not exist")
    target = out if out.is_dir() else parent
    if not os.access(target, os.W_OK | os.X_OK):
        raise Usage(f"-o {path}: {target} is not writable")
    return out


def _cell(args):
    # imported here so that `natep --help` and usage errors need no klayout
    if args.kind in ("nfet", "pfet"):
        from natep.prim.mos import Mos

        return Mos(kind=args.kind, w=args.w, l=args.l, fingers=args.fingers, name=args.name, tech=args.kit)
    if args.kind == "inv":
        from natep.prim.inverter import Inverter

        return Inverter(wn=args.wn, wp=args.wp, l=args.l, fingers=args.fingers, name=args.name, tech=args.kit)
    from natep.prim.nand import Nand

    return Nand(inputs=args.inputs, wn=args.wn, wp=args.wp, l=args.l, name=args.name, tech=args.kit)


def cmd_prim(args) -> int:
    from natep.netlist import plain
    from natep.prim.cell import ParamError

    try:
        cell = _cell(args)
    except ParamError as e:
        raise Usage(_one_line(e)) from None
    out = _out_dir(args.out)
    existed = out.exists()
    try:
        files = cell.write(str(out))
    except BaseException as e:
        # Cell.write may have made the folder before failing; leave no trace of this run
        if not existed and out.is_dir() and not any(out.iterdir()):
            out.rmdir()
        if isinstance(e, OSError):
            raise Usage(f"-o {args.out}: {_one_line(e)}") from None
        if isinstance(e, ValueError):
            raise Usage(f"cannot draw {cell.name}: {_one_line(e)}") from None
        raise
    for f in files:
        print(f"wrote {f}")
    print(f"netlister: {plain.NETLISTER}")
    return 0


BLOCK_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def cmd_signoff(args) -> int:
    block = args.block
    if not BLOCK_NAME.fullmatch(block):
        raise Usage(f"block name {block!r} must start with a letter and hold only letters, digits and _")
    try:
        made = subprocess.run(["make", block])
    except FileNotFoundError:
        raise Usage("make is not on PATH") from None
    if made.returncode != 0:
        sys.stderr.write(f"natep signoff: make {block} failed with status {made.returncode}; signoff was not run\n")
        return made.returncode
    sys.stdout.flush()
    sys.stderr.flush()
    try:
        os.execvp("signoff", ["signoff", "run", f"signoff/{block}.toml"])
    except FileNotFoundError:
        sys.stderr.write("natep signoff: signoff is not on PATH\n")
        return 127
    return 0  # not reached: execvp replaces this process


def parser() -> argparse.ArgumentParser:
    p = _Parser(prog="natep", description="NATEP: layout primitives for SKY130")
    sub = p.add_subparsers(dest="command", required=True, metavar="COMMAND")

    prim = sub.add_parser("prim", help="build one primitive cell: GDS, SPICE and JSON")
    kinds = prim.add_subparsers(dest="kind", required=True, metavar="KIND")

    def common(k, widths=True):
        if widths:
            k.add_argument("--wn", type=float, required=True, help="NMOS width of one finger, um")
            k.add_argument("--wp", type=float, required=True, help="PMOS width of one finger, um")
        k.add_argument("--l", type=float, required=True, help="gate length, um")
        k.add_argument("--name", default=None, help="cell name (default: the kind)")
        k.add_argument("--kit", default="sky130", help="process kit (default sky130)")
        k.add_argument("-o", "--out", required=True, metavar="DIR", help="output folder; its parent must exist")

    inv = kinds.add_parser("inv", help="inverter")
    common(inv)
    inv.add_argument("--fingers", type=int, required=True, help="parallel fingers, 1 .. 32")

    nand = kinds.add_parser("nand", help="NAND2 or NAND3")
    nand.add_argument("--inputs", type=int, required=True, help="2 or 3")
    common(nand)

    for kind in ("nfet", "pfet"):
        mos = kinds.add_parser(kind, help=f"one {kind}_01v8 with gate contact and body tap: D G S B")
        mos.add_argument("--w", type=float, required=True, help="width of one finger, um")
        common(mos, widths=False)
        mos.add_argument("--fingers", type=int, required=True, help="fingers, 1 .. 32")

    so = sub.add_parser("signoff", help="make BLOCK, then signoff run signoff/BLOCK.toml")
    so.add_argument("block", metavar="BLOCK")
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        if args.command == "prim":
            return cmd_prim(args)
        return cmd_signoff(args)
    except Usage as e:
        sys.stderr.write(f"natep: {e}\n")
        return EXIT_USAGE


if __name__ == "__main__":
    sys.exit(main())
