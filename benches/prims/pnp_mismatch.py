"""Delta-VBE mismatch of pnp_r8 by hand."""

from __future__ import annotations

import argparse
import ast
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pelgrom import EstimateError, bench_parameter, kit_library, logical_lines, section, spice_number  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PNP_DECK = ROOT / "benches" / "prims" / "pnp.sp"
DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
CORNER = "tt"
TEMPS = (27.0, 125.0)
RATIO = 8
TERMS = ("mm_is", "mm_bf")

BOLTZMANN_PER_CHARGE = 8.617333262e-5    # V/K
ZERO_CELSIUS = 273.15

# Gummel-Poon DC terms that matter with VBC = 0, and their SPICE defaults
DEFAULTS = {"ise": 0.0, "ne": 1.5, "var": math.inf, "ikf": math.inf, "nkf": 0.5, "xti": 3.0, "xtb": 0.0,
            "eg": 1.11, "tnf1": 0.0, "tnf2": 0.0, "tikf1": 0.0, "tref": 27.0, "re": 0.0, "rb": 0.0}
REQUIRED = ("is", "bf", "nf")
DC_TERMS = (*REQUIRED, *DEFAULTS)
RELATIVE_STEP = 1e-3


def evaluate(expression: str, names, draw: float = 0.0) -> float:
    """Evaluate a SPICE expression; AGAUSS and GAUSS calls in it return their mean plus draw sigmas."""
    text = expression.strip().lower().replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**")

    def call(name, args):
        if name in ("agauss", "gauss") and len(args) == 3:
            mean, spread, sigmas = args
            if sigmas == 0:
                raise EstimateError(f"{name} with 0 sigmas in {expression!r}")
            return mean + draw * spread / sigmas * (mean if name == "gauss" else 1.0)
        functions = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max}
        if name in functions:
            return functions[name](*args)
        raise EstimateError(f"no function {name} in {expression!r}")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise EstimateError(f"division by zero in {expression!r}")
            return {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                    ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            return call(node.func.id, [walk(arg) for arg in node.args])
        raise EstimateError(f"cannot evaluate {ast.unparse(node)!r} in {expression!r}")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        try:
            return spice_number(text)
        except EstimateError:
            raise EstimateError(f"cannot parse {expression!r}") from None
    try:
        return walk(tree)
    except (ValueError, OverflowError, TypeError) as error:
        raise EstimateError(f"cannot evaluate {expression!r}: {error}") from None


def assignments(statement: str) -> dict[str, str]:
    """Return name = value pairs of a .param, .subckt or .model statement, names in lower case."""
    found = list(re.finditer(r"(?<![\w.])(\w+)\s*=(?!=)\s*", statement))
    pairs = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(statement)
        pairs[match[1].lower()] = statement[match.end():end].strip()
    return pairs


def strip_comments(text: str) -> str:
    return "\n".join(re.sub(r"(;|\s\$).*$", "", line) for line in text.split("\n"))


class Card:
    """The kit's pnp card as tt_mm loads it: DC parameters and the mismatch terms they draw."""

    def __init__(self, library: Path, device: str = DEVICE, corner: str = CORNER):
        print(f"reading {library}, section {corner}_mm")
        statements, _ = logical_lines(strip_comments(section(library, f"{corner}_mm")))
        self.globals: dict[str, list[str]] = {}
        for statement in statements:
            if statement.lower().startswith(".param"):
                self._define(statement)
        files = [library.parent / m[1] for line in statements for m in [re.match(r"(?i)^\.include\s+\"?([^\"\s]+)", line)] if m]

        # Find the card and the global parameters
        body = None
        for path in files:
            if not path.is_file():
                raise EstimateError(f"section {corner}_mm includes {path}, which is missing")
            text = strip_comments(path.read_text(errors="replace"))
            found = re.search(rf"(?ims)^\.subckt\s+{device}\s.*?^\.ends\b", text)
            if found:
                if body is not None:
                    raise EstimateError(f"{device} is defined twice in section {corner}_mm")
                body = found[0]
                print(f"found {device} in {path}")
            outside = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*", "", text)
            for statement in logical_lines(outside)[0]:
                if statement.lower().startswith(".param"):
                    self._define(statement)
        if body is None:
            raise EstimateError(f"no subcircuit {device} in section {corner}_mm")
        lines, _ = logical_lines(body)

        # Subcircuit parameters, the defaults on its first line first
        self.local = assignments(lines[0])
        for statement in lines[1:]:
            if statement.lower().startswith(".param"):
                self.local.update(assignments(statement))
        models = {}
        for statement in lines:
            found = re.match(r"(?i)^\.model\s+(\S+)\s+(\w+)", statement)
            if found:
                models[found[1].lower()] = (found[2].lower(), assignments(statement[found.end():]))
        devices = [statement.split() for statement in lines if statement[:1].lower() == "q"]
        if len(devices) != 1:
            raise EstimateError(f"{device} holds {len(devices)} bipolar transistors, and this estimate knows one")
        used = [word.lower() for word in devices[0][1:] if word.lower() in models]
        if len(used) != 1:
            raise EstimateError(f"the transistor of {device} names no model of its own")
        kind, self.model = models[used[0]]
        if kind != "pnp":
            raise EstimateError(f"{device}'s model {used[0]} is {kind}, not pnp")
        print(f"model {used[0]}")
        for name in REQUIRED:
            if name not in self.model:
                raise EstimateError(f"{device}'s model gives no {name}")
        for name, value in self.model.items():
            if re.search(r"(?i)\ba?gauss\s*\(", value):
                raise EstimateError(f"{device}'s model draws {name} = {value} directly, and this estimate reads terms alone")

        # Mismatch terms, each one sigma at mult = 1
        self.sigma = {}
        for term in TERMS:
            if term not in self.local:
                raise EstimateError(f"{device} has no mismatch term {term}")
            expression = self.local[term]
            if not re.search(r"(?i)\bmc_mm_switch\b", expression) or not re.search(r"(?i)\bagauss\s*\(", expression):
                raise EstimateError(f"{term} = {expression} draws no AGAUSS under MC_MM_SWITCH")
            mean, one, two = (evaluate(expression, self.nominal, draw) for draw in (0.0, 1.0, 2.0))
            if mean != 0 or one == 0 or abs(two - 2 * one) > 1e-9 * abs(one):
                raise EstimateError(f"{term} = {expression} is no zero-mean term linear in its draw at {corner}_mm")
            self.sigma[term] = abs(one)
        others = sorted(name for name, value in self.local.items()
                        if name not in TERMS and re.search(r"(?i)\bagauss\s*\(", value))
        if others:
            raise EstimateError(f"{device} draws mismatch in {', '.join(others)} too, and this estimate knows {', '.join(TERMS)}")

        # Each use of a term in the model is taken as a draw of its own, because ngspice expands the
        # AGAUSS of a subcircuit parameter afresh wherever the parameter is used. mm_is then moves
        # is and xti independently (showmod on kit instances under tt_mm reads them uncorrelated),
        # and at 125 C the xti draw, times 5 ln(T / TREF) in IS(T), outweighs the is draw.
        self.draws, self.idle = [], []
        for name, value in self.model.items():
            for term in TERMS:
                uses = len(re.findall(rf"(?i)(?<!\w){term}(?!\w)", value))
                if uses > 1:
                    raise EstimateError(f"{name} = {value} uses {term} {uses} times")
                if uses:
                    (self.draws if name in DC_TERMS else self.idle).append((name, term))
        if not any(term == "mm_is" for _, term in self.draws) or not any(term == "mm_bf" for _, term in self.draws):
            raise EstimateError(f"{device}'s model leaves out {' or '.join(TERMS)}")

    def _define(self, statement: str):
        for name, value in assignments(statement[len(".param"):]).items():
            self.globals.setdefault(name, [])
            if value not in self.globals[name]:
                self.globals[name].append(value)

    def nominal(self, name: str, seen: tuple = ()) -> float:
        """Return a parameter's value with every draw at its mean and mult = 1."""
        if name in seen:
            raise EstimateError(f"{name} is defined through itself")
        if name in TERMS:
            return 0.0
        if name == "mult":
            return 1.0
        if name in self.local:
            return evaluate(self.local[name], lambda inner: self.nominal(inner, seen + (name,)))
        if name not in self.globals:
            raise EstimateError(f"{name} is not defined in section {CORNER}_mm")
        if len(self.globals[name]) != 1:
            raise EstimateError(f"{name} has {len(self.globals[name])} different definitions")
        return evaluate(self.globals[name][0], lambda inner: self.nominal(inner, seen + (name,)))

    def parameters(self, shifted: tuple[str, str] | None = None, amount: float = 0.0) -> dict[str, float]:
        """Return the model's DC parameters, one draw of one term moved by amount."""
        values = dict(DEFAULTS)
        for name, value in self.model.items():
            if name not in DC_TERMS:
                continue

            def names(inner, name=name):
                if shifted == (name, inner):
                    return amount
                return self.nominal(inner)
            values[name] = evaluate(value, names)
        return values


def emitter_voltage(model: dict[str, float], current: float, temp: float) -> float:
    """Return V(E) - V(B), V, of one unit at an emitter current, VBC = 0, as ngspice's Gummel-Poon level 1 has it."""
    kelvin, nominal = temp + ZERO_CELSIUS, model["tref"] + ZERO_CELSIUS
    vt = BOLTZMANN_PER_CHARGE * kelvin
    rise, ratio = kelvin - nominal, kelvin / nominal
    exponent = (ratio - 1) * model["eg"] / vt + model["xti"] * math.log(ratio)
    beta_factor = ratio ** model["xtb"]
    saturation = model["is"] * math.exp(exponent)
    leakage = model["ise"] * math.exp(exponent / model["ne"]) / beta_factor
    beta = model["bf"] * beta_factor
    slope = model["nf"] * (1 + model["tnf1"] * rise + model["tnf2"] * rise ** 2) * vt
    knee = model["ikf"] * (1 + model["tikf1"] * rise)

    def currents(vbe):
        forward = saturation * math.expm1(vbe / slope)
        q1 = 1 / (1 - vbe / model["var"])
        q2 = forward / knee
        qb = q1 * (1 + max(0.0, 1 + 4 * q2) ** model["nkf"]) / 2
        base = forward / beta + leakage * math.expm1(vbe / (model["ne"] * vt))
        return forward / qb + base, base

    # Solve by bisection on the junction, since IE rises with VBE
    low, high = 0.0, 2.0
    if not currents(low)[0] < current < currents(high)[0]:
        raise EstimateError(f"no junction voltage between 0 and 2 V carries {current:g} A")
    for _ in range(200):
        middle = (low + high) / 2
        if currents(middle)[0] < current:
            low = middle
        else:
            high = middle
    vbe = (low + high) / 2
    return vbe + current * model["re"] + currents(vbe)[1] * model["rb"]


def unit_sigma(card: Card, current: float, temp: float) -> tuple[float, dict[tuple[str, str], float]]:
    """Return one unit's VBE sigma, V, at mult = 1, and each draw's share."""
    shares = {}
    for draw in card.draws:
        step = RELATIVE_STEP * card.sigma[draw[1]]
        up = emitter_voltage(card.parameters(draw, step), current, temp)
        down = emitter_voltage(card.parameters(draw, -step), current, temp)
        shares[draw] = (up - down) / (2 * step) * card.sigma[draw[1]]
    return math.sqrt(sum(value ** 2 for value in shares.values())), shares


def dvbe_sigma(card: Card, current: float, temp: float, ratio: int = RATIO) -> float:
    """Return sigma of VBE(E1) - VBE(E8), V, each emitter at current, E8 of ratio units of mult 1."""
    single, _ = unit_sigma(card, current, temp)
    each, _ = unit_sigma(card, current / ratio, temp)
    return math.sqrt(single ** 2 + each ** 2 / ratio)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Sigma of pnp_r8's delta-VBE from the kit's IS and BF mismatch.")
    parser.add_argument("--temp", type=float, action="append", help="temperature in C, again for more (default 27 and 125)")
    args = parser.parse_args(argv)
    temps = args.temp or list(TEMPS)
    if not all(math.isfinite(temp) and -60 <= temp <= 200 for temp in temps):
        parser.error("--temp needs -60 to 200 C")

    try:
        library = kit_library()
        card = Card(library)
        for term in TERMS:
            print(f"{term}: sigma {card.sigma[term]:.5g} at mult 1, drawn in {', '.join(p for p, t in card.draws if t == term)}")
        if card.idle:
            print(f"left out, no DC effect at VBC = 0: {', '.join(f'{p} ({t})' for p, t in card.idle)}")
        current = bench_parameter(PNP_DECK, "iemitter")
        print(f"bias from {PNP_DECK.name}: {current * 1e6:g} uA into E1 and into E8, {current / RATIO * 1e6:g} uA an E8 unit")

        nominal = card.parameters()
        for temp in temps:
            print(f"at {temp:g} C: VBE {emitter_voltage(nominal, current, temp) * 1e3:.3f} mV at {current * 1e6:g} uA, "
                  f"{emitter_voltage(nominal, current / RATIO, temp) * 1e3:.3f} mV at {current / RATIO * 1e6:g} uA")
            for level in (current, current / RATIO):
                sigma, shares = unit_sigma(card, level, temp)
                parts = ", ".join(f"{name} ({term}) {value * 1e6:+.2f}" for (name, term), value in shares.items())
                print(f"  unit at {level * 1e6:g} uA: VBE sigma {sigma * 1e6:.2f} uV; {parts} uV")
            print(f"dvbe_sigma_{temp:g}c_uv = {dvbe_sigma(card, current, temp) * 1e6:.6g}")
    except EstimateError as error:
        print(f"pnp_mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
