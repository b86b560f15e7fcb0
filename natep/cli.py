"""The natep command"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from natep import netlist

EXIT_USAGE = 2


class Usage(Exception):
    """A bad parameter, output folder or configuration, told in one line."""


class _Parser(argparse.ArgumentParser):
    # argparse prints its usage ahead of an error; print the error alone, on one line
    def error(self, message):
        one = " ".join(str(message).split())
        sys.stderr.write(f"{self.prog}: {one}\n")
        sys.exit(EXIT_USAGE)


def _one_line(e: BaseException) -> str:
    return " ".join(str(e).split()) or type(e).__name__


def _out_dir(path: str) -> Path:
    """Refuse an output folder that cannot be made or written, before anything is drawn."""
    from natep.prim.cell import check_folder

    out = Path(path)
    try:
        check_folder(out)
    except OSError as e:
        raise Usage(f"-o {path}: {_one_line(e)}") from None
    return out


def _given(args, *names) -> dict:
    # pass on only the sizes given, so that the cell's own defaults make the unit cell
    return {n: getattr(args, n) for n in names if getattr(args, n, None) is not None}


def _cell(args):
    # import here, so that `natep --help` and usage errors need no klayout
    common = dict(name=args.name, tech=args.kit)
    if args.kind in ("nfet", "pfet"):
        from natep.prim.mos import Mos

        return Mos(kind=args.kind, w=args.w, l=args.l, fingers=args.fingers, **common)
    if args.kind in ("flop", "sync2"):
        from natep.prim.flop import Flop, Sync2

        return (Flop if args.kind == "flop" else Sync2)(**_given(args, "wn", "wp", "l"), **common)
    if args.kind in ("pair", "mirror", "centroid"):
        from natep.prim import matched

        sizes = _given(args, "w", "l", "m", "dummies", "ratio", "rows", "devices", "pattern")
        return matched.KINDS[args.kind](type=args.type, ring=args.ring, **sizes, **common)
    if args.kind in ("mim", "cpair"):
        from natep.prim.mim import Mim, MimPair

        if args.kind == "mim":
            return Mim(w=args.w, l=args.l, **common)
        return MimPair(w=args.w, l=args.l, ratio=args.ratio, **common)
    if args.kind == "pnp":
        from natep.prim.pnp import Pnp

        return Pnp(ratio=args.ratio, **common)
    if args.kind in ("res", "rpair"):
        from natep.prim.res import Res, ResPair

        if args.kind == "res":
            return Res(**_given(args, "w", "l", "segments"), **common)
        return ResPair(**_given(args, "w", "l", "ratio", "dummies"), **common)
    if args.kind == "ring":
        from natep.prim.ring import Ringed

        return Ringed(around=args.around, kind=args.ring_kind, net=args.net, **common)
    if args.kind == "inv":
        from natep.prim.inverter import Inverter

        return Inverter(**_given(args, "wn", "wp", "l", "fingers"), **common)
    from natep.prim.nand import Nand

    return Nand(**_given(args, "inputs", "wn", "wp", "l"), **common)


def _netlister(mode: str):
    try:
        return netlist.choose(mode)
    except netlist.NetlisterError as e:
        raise Usage(_one_line(e)) from None


def _write(cell, args) -> int:
    """Write the cell's three files into -o, or refuse in one line with nothing written."""
    out = _out_dir(args.out)
    chosen = _netlister(args.netlister)
    try:
        files = cell.write(str(out), chosen)
    except OSError as e:
        raise Usage(f"-o {args.out}: {_one_line(e)}") from None
    except ValueError as e:
        raise Usage(f"cannot draw {cell.name}: {_one_line(e)}") from None
    for f in files:
        print(f"wrote {f}")
    print(f"netlister: {chosen.label}")
    return 0


def cmd_prim(args) -> int:
    from natep.prim.cell import ParamError

    # Refuse a ring written into the folder it reads, which would then hold two cells
    if args.kind == "ring" and Path(args.out).absolute().resolve() == Path(args.around).absolute().resolve():
        raise Usage(f"-o {args.out} is the --around folder; write the ringed cell to a folder of its own")
    try:
        cell = _cell(args)
    except ParamError as e:
        raise Usage(_one_line(e)) from None
    return _write(cell, args)


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SI_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?(f|hz)?", re.I)


def si_number(text: str) -> float:
    """Read a number with an optional SPICE scale and unit (1p, 1pF, 20meg, 20e6, 20MegHz)."""
    m = SI_NUMBER.fullmatch(text.strip())
    if not m:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    scale = SI[m.group(2).lower()] if m.group(2) else 1.0
    return float(m.group(1)) * scale


def cmd_block(args) -> int:
    from natep.blocks.noc import Noc, drive_for
    from natep.prim.cell import ParamError

    try:
        drive = args.drive if args.drive is not None else drive_for(args.cload)
        cell = Noc(delay_stages=args.delay_stages, drive=drive, fclk=args.fclk, name=args.name, tech=args.kit)
    except ParamError as e:
        raise Usage(_one_line(e)) from None
    return _write(cell, args)


BLOCK_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def known_configurations(root: Path = Path(".")) -> list[str]:
    """Blocks with a sign-off configuration signoff/BLOCK.toml; limits and crossing files are not blocks."""
    return sorted(p.stem for p in (root / "signoff").glob("*.toml") if BLOCK_NAME.fullmatch(p.stem))


def cmd_signoff(args) -> int:
    block = args.block
    if not BLOCK_NAME.fullmatch(block):
        raise Usage(f"block name {block!r} must start with a letter and hold only letters, digits and _")
    known = known_configurations()
    if block not in known:
        names = ", ".join(known) or "none (run natep from the project's root)"
        raise Usage(f"no configuration signoff/{block}.toml; known: {names}")

    try:
        made = subprocess.run(["make", block])
    except FileNotFoundError:
        raise Usage("make is not on PATH") from None
    if made.returncode != 0:
        sys.stderr.write(f"natep signoff: make {block} failed with status {made.returncode}; signoff was not run\n")
        return made.returncode

    # Put natep's own bin first on PATH, because a fault of the NOC runs natep check
    os.environ["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")])

    # flush before exec, or buffered lines of ours are lost
    sys.stdout.flush()
    sys.stderr.flush()
    try:
        os.execvp("signoff", ["signoff", "run", f"signoff/{block}.toml"])
    except FileNotFoundError:
        sys.stderr.write("natep signoff: signoff is not on PATH\n")
        return 127
    return 0


def cmd_check(args) -> int:
    from natep.check import rings
    from natep.check.layout import LayoutError

    try:
        found, summary = rings.problems(args.gds, args.expect)
    except (LayoutError, rings.ExpectError) as e:
        raise Usage(_one_line(e)) from None
    for line in found:
        print(line)
    if found:
        return 1
    print(summary)
    return 0


def parser() -> argparse.ArgumentParser:
    p = _Parser(prog="natep", description="NATEP: layout primitives for SKY130")
    sub = p.add_subparsers(dest="command", required=True, metavar="COMMAND")

    prim = sub.add_parser("prim", help="build one primitive cell: GDS, SPICE and JSON")
    kinds = prim.add_subparsers(dest="kind", required=True, metavar="KIND")

    def common(k):
        k.add_argument("--name", default=None, help="cell name (default: the kind)")
        k.add_argument("--kit", default="sky130", help="process kit (default sky130)")
        k.add_argument("--netlister", choices=netlist.MODES, default="auto",
                       help="SPICE writer; auto takes plain when Hdl21 cannot run, and says so (default auto)")
        k.add_argument("-o", "--out", required=True, metavar="DIR", help="output folder, made with its parents where absent")

    # gates: every size defaults to the unit cell's
    inv = kinds.add_parser("inv", help="inverter (default: the unit cell inv_1)")
    inv.add_argument("--wn", type=float, help="NMOS width of one finger, um (default 0.42)")
    inv.add_argument("--wp", type=float, help="PMOS width of one finger, um (default 0.84)")
    inv.add_argument("--l", type=float, help="gate length, um (default 0.15)")
    inv.add_argument("--fingers", type=int, help="parallel fingers, 1 .. 32 (default 1)")
    common(inv)

    nand = kinds.add_parser("nand", help="NAND2 or NAND3 (default: the unit cell nand2_1 or nand3_1)")
    nand.add_argument("--inputs", type=int, help="2 or 3 (default 2)")
    nand.add_argument("--wn", type=float, help="NMOS width, um (default 0.84 for 2 inputs, 1.26 for 3)")
    nand.add_argument("--wp", type=float, help="PMOS width, um (default 0.84)")
    nand.add_argument("--l", type=float, help="gate length, um (default 0.15)")
    common(nand)

    # flops: the NAND3s get 1.5 times wn
    for kind, what in (("flop", "D flop with active-low clear, of six NAND gates"),
                       ("sync2", "two-flop synchroniser cleared by EN")):
        f = kinds.add_parser(kind, help=f"{what} (default: unit NAND2 and NAND3)")
        f.add_argument("--wn", type=float, help="NMOS width of the NAND2s, um, on a 10 nm step (default 0.84)")
        f.add_argument("--wp", type=float, help="PMOS width, um (default 0.84)")
        f.add_argument("--l", type=float, help="gate length, um (default 0.15)")
        common(f)

    # single devices: no unit size, so every size is asked for
    for kind in ("nfet", "pfet"):
        mos = kinds.add_parser(kind, help=f"one {kind}_01v8 with gate contact and body tap: D G S B")
        mos.add_argument("--w", type=float, required=True, help="width of one finger, um")
        mos.add_argument("--l", type=float, required=True, help="gate length, um")
        mos.add_argument("--fingers", type=int, required=True, help="fingers, 1 .. 32")
        common(mos)

    # matched devices: two-finger units around a shared drain, dummies split between the row ends
    matched = {
        "pair": "two matched devices interdigitated in one row: DA DB GA GB S B",
        "mirror": "current mirror, reference and outputs interleaved in one row: IN OUT S B",
        "centroid": "two matched devices in a 2-D common-centroid array (ABBA over BAAB): DA DB GA GB S B",
    }
    for kind, what in matched.items():
        k = kinds.add_parser(kind, help=what)
        k.add_argument("--w", type=float, required=True, help="width of one finger, um")
        k.add_argument("--l", type=float, required=True, help="gate length, um")
        if kind == "mirror":
            k.add_argument("--m", type=int, required=True, help="fingers of the reference, even")
            k.add_argument("--ratio", type=int, required=True, help="output fingers per reference finger, 1 .. 8")
        else:
            k.add_argument("--m", type=int, required=True, help="fingers of each device, even")
        if kind == "pair":
            k.add_argument("--pattern", choices=("ABBA", "ABAB"), help="order of the units (default ABBA)")
        if kind == "centroid":
            k.add_argument("--rows", type=int, help="rows, even, each mirrored from the one below (default 2)")
            k.add_argument("--devices", type=int, help="matched devices; only 2 is drawn (default 2)")
        k.add_argument("--dummies", type=int, help="dummy fingers of each row, even, half at each end (default 2)")
        k.add_argument("--type", choices=("n", "p"), default="n", help="n for nfet_01v8, p for pfet_01v8 (default n)")
        k.add_argument("--ring", action="store_true", help="a closed tap ring as the body tie, in place of a tap bar")
        common(k)

    # MiM capacitors: capm over met3, the top plate on met4
    mim = kinds.add_parser("mim", help="one cap_mim_m3_1: TOP (met4) BOT (met3)")
    cpair = kinds.add_parser("cpair", help="two cap_mim_m3_1 of 2 and 2 * ratio units in a common-centroid row: "
                                           "TA TB BOT")
    for k in (mim, cpair):
        k.add_argument("--w", type=float, required=True, help="capm width of one unit, um, 1 .. 30")
        k.add_argument("--l", type=float, required=True, help="capm length of one unit, um, 1 .. 30")
    cpair.add_argument("--ratio", type=int, required=True, help="units of B per unit of A, 1 .. 4")
    for k in (mim, cpair):
        common(k)

    # Vertical PNP: one unit, or Q1 in the middle of eight
    pnp = kinds.add_parser("pnp", help="pnp_05v5_W3p40L3p40 with base and collector rings: C B E; "
                                       "--ratio 8 gives a 3 x 3 common-centroid array: E1 E8 B C")
    pnp.add_argument("--ratio", type=int, default=1, help="units around the middle one: 1 (one unit) or 8 (default 1)")
    common(pnp)

    # precision resistors: res_xhigh_po segments inside a p+ tap ring
    res = kinds.add_parser("res", help="one res_xhigh_po of equal segments in a serpentine: R0 R1 B")
    rpair = kinds.add_parser("rpair", help="two res_xhigh_po of 1 and ratio unit segments in a common-centroid row: "
                                           "RA0 RA1 RB0 RB1 B")
    for k in (res, rpair):
        k.add_argument("--w", type=float, required=True, help="body width, um: 0.35, 0.69, 1.41, 2.85 or 5.73")
    res.add_argument("--l", type=float, required=True, help="total body length, um, at least 0.5 for each segment")
    res.add_argument("--segments", type=int, help="segments in series, 1 .. 16 (default 1)")
    rpair.add_argument("--l", type=float, required=True, help="body length of one unit, um, at least 0.5")
    rpair.add_argument("--ratio", type=int, required=True, help="units of RB per unit of RA, 1 .. 8")
    rpair.add_argument("--dummies", type=int, help="dummy units, even, half at each end, 0 .. 4 (default 2)")
    for k in (res, rpair):
        common(k)

    ring = kinds.add_parser("ring", help="a closed tap ring around a built cell, tied to its body net of the ring's kind")
    ring.add_argument("--around", required=True, metavar="DIR", help="folder of the built cell: its .gds and .json")
    ring.add_argument("--kind", dest="ring_kind", required=True, choices=("p+", "n+"),
                      help="p+ (ties the NMOS body) or n+ (ties the n-well)")
    ring.add_argument("--net", default=None,
                      help="port of a ring around a cell with no body of its kind (default VSS for p+, VDD for n+)")
    common(ring)

    block = sub.add_parser("block", help="build one block: GDS, SPICE and JSON")
    blocks = block.add_subparsers(dest="kind", required=True, metavar="BLOCK")
    noc = blocks.add_parser("noc", help="non-overlapping clock generator: CLKIN EN CLK CLKB VDD VSS")
    noc.add_argument("--fclk", type=si_number, default=20e6, help="CLKIN frequency, Hz (default 20e6)")
    noc.add_argument("--cload", type=si_number, default=1e-12,
                     help="load on each phase, F; sets the driver unless --drive is given (default 1p)")
    noc.add_argument("--drive", type=int, default=None, help="driver output fingers, 1 .. 32 (default from --cload)")
    noc.add_argument("--delay-stages", type=int, default=4, help="inverters in each delay chain, even (default 4)")
    common(noc)

    so = sub.add_parser("signoff", help="make BLOCK, then signoff run signoff/BLOCK.toml")
    so.add_argument("block", metavar="BLOCK")

    check = sub.add_parser("check", help="check a layout")
    checks = check.add_subparsers(dest="kind", required=True, metavar="CHECK")
    rings = checks.add_parser("rings", help="each ringed group inside closed tap rings nested as expected, "
                                            "every device inside a ring of its kind")
    rings.add_argument("gds", metavar="GDS")
    rings.add_argument("--expect", required=True, metavar="FILE",
                       help="TOML with [kinds] (the ring kind of NMOS and PMOS) and a [[group]] table per ringed "
                            "group: name, select (kind, length_min, length_max, width_min, width_max, um) and rings; "
                            "or those two tables under [cell.NAME] for each top cell NAME")

    sim = sub.add_parser("sim", help="characterise BLOCK over corners, temperatures and mismatch (not a sign-off)")
    sim.add_argument("block", metavar="BLOCK")
    sim.add_argument("--corners", help="comma-separated corner names (default: every corner of the block)")
    sim.add_argument("--temps", help="comma-separated temperatures, C (default: each corner's own)")
    sim.add_argument("--mc", type=int, default=0, help="mismatch samples; 0 runs the nominal case only (default 0)")
    sim.add_argument("--seed", type=int, default=1, help="sample k uses ngspice seed SEED + k (default 1)")
    sim.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default: the core count)")
    sim.add_argument("--bench", help="comma-separated benches to run (default: every bench with a deck)")
    sim.add_argument("--extracted", action="store_true",
                     help="run build/extracted/BLOCK.spice from signoff extract in place of the schematic")
    # Let a value such as -40,27,125 through, which argparse would take for an option
    sim._negative_number_matcher = re.compile(r"^-\.?\d")
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        if args.command == "prim":
            return cmd_prim(args)
        if args.command == "block":
            return cmd_block(args)
        if args.command == "check":
            return cmd_check(args)
        if args.command == "sim":
            from natep.sim import command

            return command.main(args)
        return cmd_signoff(args)
    except Usage as e:
        sys.stderr.write(f"natep: {e}\n")
        return EXIT_USAGE


if __name__ == "__main__":
    sys.exit(main())
