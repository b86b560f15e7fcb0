"""Pelgrom estimates for the pair and mirror."""

from __future__ import annotations

import argparse
import ast
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PAIR_DECK = ROOT / "benches" / "prims" / "pair.sp"
MIRROR_DECK = ROOT / "benches" / "prims" / "mirror.sp"
DEVICE = "sky130_fd_pr__nfet_01v8"
CORNER = "tt"
TEMP = 27
VDD = 1.8

# Drawn sizes, w and l in um
PAIR_SIDE = {"w": 4.0, "l": 0.5, "m": 4}
MIRROR_REF = {"w": 2.0, "l": 1.0, "m": 2}
MIRROR_OUT = {"w": 2.0, "l": 1.0, "m": 8}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class EstimateError(Exception):
    pass


def kit_library() -> Path:
    """Return the model library that signoff loads for sky130."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise EstimateError(f"the kit's model library {library} is missing")
    return library


def section(library: Path, name: str) -> str:
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise EstimateError(f"{library} has no section {name}")
    return found[1]


def logical_lines(text: str) -> tuple[list[str], list[str]]:
    """Return the statements and the comment lines of SPICE text, continuations joined."""
    statements: list[str] = []
    comments: list[str] = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            comments.append(line)
        elif line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements, comments


def evaluate(expression: str, names: dict[str, float]) -> float:
    """Evaluate a SPICE arithmetic expression of numbers, given names and sqrt."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise EstimateError(f"division by zero in {expression!r}")
            return {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                    ast.Mult: lambda: left * right, ast.Div: lambda: left / right}[type(node.op)]()
        if isinstance(node, ast.Call) and getattr(node.func, "id", "") == "sqrt" and len(node.args) == 1:
            return math.sqrt(walk(node.args[0]))
        raise EstimateError(f"cannot evaluate {ast.unparse(node)!r} in {expression!r}")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise EstimateError(f"cannot parse {expression!r}") from None
    return walk(tree)


def parameter(statements: list[str], name: str) -> str:
    found = [m[1] for line in statements for m in re.finditer(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|'[^']*'|\S+)", line)]
    if len(found) != 1:
        raise EstimateError(f"expected one definition of {name}, found {len(found)}")
    return found[0].strip("{}'")


def spice_number(text: str) -> float:
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not found:
        raise EstimateError(f"cannot read the number {text!r}")
    return float(found[1]) * SUFFIX.get(found[2] or "", 1.0)


class Mismatch:
    """The kit's threshold mismatch of one device type, as its model cards draw it."""

    def __init__(self, library: Path, device: str, corner: str):
        print(f"reading {library}, section {corner}_mm")
        statements, _ = logical_lines(section(library, f"{corner}_mm"))
        switches = dict(re.findall(r"(?i)^\.param\s+(mc_mm_switch|mismatch_factor)\s*=\s*(\S+)", "\n".join(statements), re.M))
        switches = {key.lower(): float(value) for key, value in switches.items()}
        if switches.get("mc_mm_switch") != 1:
            raise EstimateError(f"section {corner}_mm does not set MC_MM_SWITCH=1")
        if "mismatch_factor" not in switches:
            raise EstimateError(f"section {corner}_mm does not set mismatch_factor")
        self.factor = switches["mismatch_factor"]
        files = [library.parent / m[1] for m in re.finditer(r"^\.include\s+\"?([^\"\s]+)", "\n".join(statements), re.M)]

        # Find the device's subcircuit and the global coefficients
        body = None
        included: list[str] = []
        for path in files:
            if not path.is_file():
                raise EstimateError(f"section {corner}_mm includes {path}, which is missing")
            text = path.read_text()
            found = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends\s+{device}\b", text, re.S | re.M)
            if found:
                if body is not None:
                    raise EstimateError(f"{device} is defined twice in section {corner}_mm")
                body = found[0]
                print(f"found {device} in {path}")
            included += logical_lines(text)[0]
        if body is None:
            raise EstimateError(f"no subcircuit {device} in section {corner}_mm")
        statements, comments = logical_lines(body)

        # Every mismatch term that the device draws
        drawn = [m[1] for line in statements for m in re.finditer(r"(\w+)\s*=\s*\{[^}]*MC_MM_SWITCH[^}]*\}", line, re.I)]
        self.unused = sorted({m[1] for line in comments for m in re.finditer(r"(\w+)\s*=[^=]*MC_MM_SWITCH", line, re.I)})
        if len(drawn) != 1 or not drawn[0].startswith("swx_vth"):
            raise EstimateError(f"{device} draws mismatch in {drawn}, and this estimate knows a threshold term alone")
        self.term = drawn[0]
        vth = parameter(statements, self.term)
        found = re.search(r"(\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1(?:\.0)?\s*,\s*1\s*\)\s*/\s*sqrt\(([^)]*)\)", vth, re.I)
        if not found:
            raise EstimateError(f"cannot read the mismatch term of {self.term} = {vth}")
        self.coefficient_name, self.area = found[1], found[2].replace(" ", "")
        self.coefficient = spice_number(parameter(included, self.coefficient_name))

        # The threshold shift that the model applies, a multiple of the drawn term
        self.delvto = parameter(statements, "delvto")
        probe = {"l": 0.5, "w": 4.0}
        once = evaluate(self.delvto, {**probe, self.term: 1.0})
        twice = evaluate(self.delvto, {**probe, self.term: 2.0})
        if once == 0 or abs(twice - 2 * once) > 1e-12 * abs(once):
            raise EstimateError(f"delvto = {self.delvto} is not proportional to {self.term}")

    def sigma_vt(self, w: float, l: float, m: int) -> float:
        """Return one device's threshold sigma in V, its m fingers drawn as mult = m."""
        area = evaluate(self.area, {"l": l, "w": w, "mult": m})
        geometry = evaluate(self.delvto, {"l": l, "w": w, self.term: 1.0})
        return self.coefficient * self.factor / math.sqrt(area) * geometry


def bench_parameter(deck: Path, name: str) -> float:
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", deck.read_text())
    if len(found) != 1:
        raise EstimateError(f"{deck.name} does not set {name} once")
    return spice_number(found[0])


def ngspice(text: str, folder: Path, name: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = {"PATH": os.environ.get("PATH", "/usr/local/bin:/usr/bin:/bin"), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, env=env, timeout=300)
    except FileNotFoundError:
        raise EstimateError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise EstimateError(f"ngspice timed out on {deck}") from None
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise EstimateError(f"ngspice failed on {deck}: " + " | ".join(tail))
    return done.stdout


def figure(output: str, name: str) -> float:
    found = re.findall(rf"(?m)^{name} = (\S+)$", output)
    if len(found) != 1:
        raise EstimateError(f"expected one {name} in the output, found {len(found)}")
    return float(found[0])


def mirror_gm_over_id(library: Path, current: float, folder: Path) -> float:
    """Return gm/I of the mirror's reference at the bench's input current, from an operating point at tt."""
    ref = MIRROR_REF
    text = "\n".join([
        "* gm/I of the mirror reference",
        f".lib \"{library}\" {CORNER}",
        f".temp {TEMP}",
        f"Iin 0 in {current:g}",
        f"XR in in 0 0 {DEVICE} w={ref['w']:g} l={ref['l']:g} m={ref['m']} mult={ref['m']}",
        ".control",
        "set num_threads=1",
        "op",
        f"let gm_over_id = @m.xr.m{DEVICE}[gm] / @m.xr.m{DEVICE}[id]",
        "echo gm_over_id = $&gm_over_id",
        ".endc",
        ".end",
    ]) + "\n"
    return figure(ngspice(text, folder, "gm_over_id"), "gm_over_id")


def stand_ins(library: Path) -> dict[str, str]:
    """Return kit-device stand-ins of the drawn pair and mirror, with their port orders."""
    side, ref, out = PAIR_SIDE, MIRROR_REF, MIRROR_OUT
    pair = (".subckt pair DA DB GA GB S B\n"
            f"XA DA GA S B {DEVICE} w={side['w']:g} l={side['l']:g} m={side['m']} mult={side['m']}\n"
            f"XB DB GB S B {DEVICE} w={side['w']:g} l={side['l']:g} m={side['m']} mult={side['m']}\n"
            f"XD S S S B {DEVICE} w={side['w']:g} l={side['l']:g} m=2 mult=2\n"
            ".ends pair\n")
    mirror = (".subckt mirror IN OUT S B\n"
              f"XR IN IN S B {DEVICE} w={ref['w']:g} l={ref['l']:g} m={ref['m']} mult={ref['m']}\n"
              f"XO OUT IN S B {DEVICE} w={out['w']:g} l={out['l']:g} m={out['m']} mult={out['m']}\n"
              ".ends mirror\n")
    return {"pair": pair, "mirror": mirror}


def sample(library: Path, deck: Path, cell: str, name: str, seed: int, folder: Path) -> float:
    """Run a bench once on a stand-in under mismatch, seeded as signoff seeds a sample."""
    body = deck.read_text().split("\n", 1)[1]
    text = (f"* {deck.name} on a stand-in, sample {seed}\n"
            f".lib \"{library}\" {CORNER}_mm\n.option seed={seed}\n.temp {TEMP}\n.param vdd={VDD:g}\n"
            + stand_ins(library)[cell] + body)
    value = figure(ngspice(text, folder, f"{cell}_{seed}"), name)
    print(f"{cell} sample {seed}: {name} {value:g}")
    return value


def sampled(library: Path, deck: Path, cell: str, name: str, samples: int, folder: Path) -> list[float]:
    print(f"running {deck.name} on the {cell} stand-in at {CORNER} {TEMP} C, seeds 1 to {samples}, two at a time")
    with ThreadPoolExecutor(max_workers=2) as pool:
        values = list(pool.map(lambda seed: sample(library, deck, cell, name, seed, folder), range(1, samples + 1)))
    return values


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Pelgrom estimates of the pair's offset sigma and the mirror's ratio-error sigma.")
    parser.add_argument("--samples", type=int, default=0,
                        help="also run each bench this many times on kit-device stand-ins under mismatch")
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples needs 0 or at least 2")

    try:
        library = kit_library()
        kit = Mismatch(library, DEVICE, CORNER)
        print(f"{DEVICE}: threshold mismatch {kit.term} = {kit.coefficient_name} ({kit.coefficient:g} V um) "
              f"x mismatch_factor ({kit.factor:g}) / sqrt({kit.area}), times delvto = {kit.delvto}")
        print(f"no beta term: the model draws no other mismatch (commented out: {', '.join(kit.unused) or 'none'})")

        # Pair offset, the threshold difference alone
        side = PAIR_SIDE
        pair_vt = kit.sigma_vt(side["w"], side["l"], side["m"])
        pair_sigma_uv = math.sqrt(2) * pair_vt * 1e6
        print(f"pair: w {side['w']:g} l {side['l']:g} m {side['m']} a side, sigma(Vt) {pair_vt * 1e3:.4g} mV a device")

        # Mirror ratio, both devices' thresholds through the reference's gm/I
        current = bench_parameter(MIRROR_DECK, "iin")
        with tempfile.TemporaryDirectory(prefix="pelgrom_") as folder:
            print(f"running an operating point of the mirror reference at {CORNER} {TEMP} C, {current * 1e6:g} uA")
            gm_over_id = mirror_gm_over_id(library, current, Path(folder))
            ref_vt = kit.sigma_vt(MIRROR_REF["w"], MIRROR_REF["l"], MIRROR_REF["m"])
            out_vt = kit.sigma_vt(MIRROR_OUT["w"], MIRROR_OUT["l"], MIRROR_OUT["m"])
            mirror_sigma_pct = gm_over_id * math.hypot(ref_vt, out_vt) * 100
            print(f"mirror: reference m {MIRROR_REF['m']} sigma(Vt) {ref_vt * 1e3:.4g} mV, output m {MIRROR_OUT['m']} "
                  f"sigma(Vt) {out_vt * 1e3:.4g} mV, gm/I {gm_over_id:.4g} /V")

            print(f"pair_sigma_uv = {pair_sigma_uv:.6g}")
            print(f"mirror_sigma_pct = {mirror_sigma_pct:.6g}")

            # Second opinion from the benches on stand-ins
            if args.samples:
                for deck, cell, name, estimate in ((PAIR_DECK, "pair", "vos_uv", pair_sigma_uv),
                                                   (MIRROR_DECK, "mirror", "ratio_err_pct", mirror_sigma_pct)):
                    values = sampled(library, deck, cell, name, args.samples, Path(folder))
                    sigma = statistics.stdev(values)
                    print(f"{cell}: {name} over {args.samples} samples, mean {statistics.fmean(values):.4g}, "
                          f"sigma {sigma:.4g}, {sigma / estimate:.3f} times the estimate")
    except EstimateError as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
