"""Netlists that a run simulates"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from natep.sim.config import Config, SimError

KIT_DEVICE = "sky130_fd_pr__"
INSIDE = (".param", ".model")

# Each copy of an instance becomes a line of the deck, so a larger m is taken for a mistake
MOST_COPIES = 10_000


@dataclass(frozen=True)
class Netlist:
    kind: str                # schematic or extracted
    sources: tuple           # the files that the run reads, as the user names them
    text: str = ""           # the extracted netlist as the decks include it
    split: tuple = ()        # (instance, copies) of every instance written once per copy

    def describe(self) -> str:
        return f"{self.kind} {', '.join(str(p) for p in self.sources)}"


def _shown(path: Path, root: Path) -> Path:
    return path.relative_to(root) if path.is_relative_to(root) else path


def schematic(config: Config) -> Netlist:
    return Netlist("schematic", tuple(_shown(p, config.root) for p in config.schematics))


def logical_lines(text: str, name: str) -> list[tuple[int, str]]:
    """Return (line number, line) with continuations joined, comments and blank lines dropped."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimError(f"{name} line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def _ports(words: list[str]) -> list[str]:
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return ports


def subckt_names(text: str, name: str) -> dict[str, list[str]]:
    """Return the ports of every .subckt in a file, by its name in lower case."""
    found = {}
    for _, line in logical_lines(text, name):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1].lower()] = _ports(words)
    return found


def _value(text: str) -> float | None:
    try:
        return float(text.strip("'\"{}"))
    except ValueError:
        return None


def _split(line: str, where: str) -> list[str]:
    """Return an instance line once per copy of its m, so that every copy draws its own mismatch.

    ngspice repeats one instance m times with a single draw, and the kit scales that draw by mult alone.
    """
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    params = {w.split("=", 1)[0].lower(): w.split("=", 1)[1] for w in words[1:] if "=" in w}
    nets = [w for w in words[1:] if "=" not in w]
    if not nets:
        raise SimError(f"{where}: instance {words[0]} names no subcircuit")
    model = nets[-1]

    copies = 1
    if "m" in params:
        m = _value(params["m"])
        if m is None or not math.isfinite(m) or m < 1 or m != int(m) or m > MOST_COPIES:
            raise SimError(f"{where}: m={params['m']} of {words[0]} is not a whole number from 1 to {MOST_COPIES}")
        copies = int(m)
    # Take mult as 1 or m only, because each copy below is one device with a draw of its own
    if model.lower().startswith(KIT_DEVICE) and "mult" in params:
        mult = _value(params["mult"])
        if mult not in (1, copies):
            raise SimError(f"{where}: {words[0]} has mult={params['mult']} and m={copies}, so its mismatch "
                           f"draws cannot be told; give mult as 1 or equal to m, or leave it out")
    if copies == 1:
        return [line]

    kept = [w for w in words[1:] if w.split("=", 1)[0].lower() != "m"
            and not (model.lower().startswith(KIT_DEVICE) and w.split("=", 1)[0].lower() == "mult")]
    tail = " ".join(kept)
    return [f"{words[0]} {tail}"] + [f"{words[0]}_m{k} {tail}" for k in range(2, copies + 1)]


SUPPLIES = {"vdd", "vss", "0", "gnd"}


def wiring_capacitance(text: str, name: str) -> dict[str, dict[str, float]]:
    """Return each signal net's extracted capacitance to the supplies and to other nets, F.

    A net's pieces share the name before their first '__', as Magic writes them.
    """
    found: dict[str, dict[str, float]] = {}
    for number, line in logical_lines(text, name):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise SimError(f"{name} line {number}: capacitor {words[0]} has no value")
        value = _value(words[3])
        if value is None or not math.isfinite(value) or value < 0:
            raise SimError(f"{name} line {number}: capacitor {words[0]} has value {words[3]!r}, not a number of farads")
        nets = [word.split("__", 1)[0].lower() for word in words[1:3]]
        if nets[0] == nets[1]:
            continue
        for net, other in (nets, nets[::-1]):
            if net in SUPPLIES:
                continue
            kind = "supply" if other in SUPPLIES else "coupling"
            found.setdefault(net, {"supply": 0.0, "coupling": 0.0})[kind] += value
    return found


def extracted_path(root: Path, block: str) -> Path:
    return root / "build" / "extracted" / f"{block}.spice"


def load(config: Config) -> Netlist:
    """Return the block's extracted netlist, checked against its schematic and layout, as the decks include it."""
    root, block = config.root, config.block
    owners = [file for cell, file in config.cells if cell == block]
    if not owners:
        raise SimError(f"--extracted needs a cell {block} in [library] cells of signoff/{block}.toml")
    top = owners[0]
    sharing = [cell for cell, file in config.cells if file == top and cell != block]
    if sharing:
        raise SimError(f"--extracted needs the schematic of {block} in a file of its own, but {_shown(top, root)} "
                       f"also holds {', '.join(sharing)}")
    path = extracted_path(root, block)
    shown = _shown(path, root)
    layout = root / "build" / block / f"{block}.gds"

    # Check that the netlist exists and is newer than the layout
    if not path.is_file():
        raise SimError(f"no extracted netlist {shown}; signoff extract signoff/{block}.toml {block} writes it")
    if not layout.is_file():
        raise SimError(f"layout {_shown(layout, root)} is missing, so the age of {shown} cannot be judged")
    if path.stat().st_mtime_ns < layout.stat().st_mtime_ns:
        raise SimError(f"{shown} is older than {_shown(layout, root)}, so it is stale; "
                       f"run signoff extract signoff/{block}.toml {block}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SimError(f"{shown} is not a text file") from None

    # Read the subcircuits, splitting every instance with m above 1
    out = [f"* {block}: {shown} as natep sim runs it (natep/sim/extracted.py)"]
    subckts: dict[str, list[str]] = {}
    split = []
    current, names = None, set()
    for number, line in logical_lines(text, str(shown)):
        where = f"{shown} line {number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SimError(f"{where}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise SimError(f"{where}: .subckt without a name")
            current, names = words[1], set()
            if current.lower() in subckts:
                raise SimError(f"{where}: subcircuit {current} is defined twice")
            subckts[current.lower()] = _ports(words)
            out.append(line)
        elif head == ".ends":
            if current is None or (len(words) > 1 and words[1].lower() != current.lower()):
                raise SimError(f"{where}: {line} closes no open subcircuit")
            current = None
            out.append(line)
        elif current is None:
            raise SimError(f"{where}: {line[:40]} lies outside any subcircuit")
        elif head.startswith("."):
            if head not in INSIDE:
                raise SimError(f"{where}: {words[0]} is not taken in an extracted netlist")
            out.append(line)
        elif not head[0].isalpha():
            raise SimError(f"{where}: cannot read {line[:40]}")
        else:
            lines = _split(line, where) if head.startswith("x") else [line]
            if len(lines) > 1:
                split.append((f"{current}/{words[0]}", len(lines)))
            for written in lines:
                element = written.split()[0].lower()
                if element in names:
                    raise SimError(f"{where}: subcircuit {current} has two elements named {written.split()[0]}")
                names.add(element)
            out += lines
    if current is not None:
        raise SimError(f"{shown}: subcircuit {current} has no .ends")

    # Compare the block's ports with its schematic, and keep the other cells' names apart
    if block.lower() not in subckts:
        raise SimError(f"{shown} holds no subcircuit {block}")
    schematic_ports = subckt_names(top.read_text(), str(_shown(top, root))).get(block.lower())
    if schematic_ports is None:
        raise SimError(f"schematic {_shown(top, root)} holds no subcircuit {block} to compare ports with")
    if [p.lower() for p in subckts[block.lower()]] != [p.lower() for p in schematic_ports]:
        raise SimError(f"{shown} gives {block} the ports {' '.join(subckts[block.lower()]) or '(none)'}, but its "
                       f"schematic {_shown(top, root)} gives {' '.join(schematic_ports)}")
    for other in config.schematics:
        if other == top:
            continue
        twice = sorted(set(subckts) & set(subckt_names(other.read_text(), str(_shown(other, root)))))
        if twice:
            raise SimError(f"{shown} and {_shown(other, root)} both define {', '.join(twice)}")

    return Netlist("extracted", (shown,), "\n".join(out) + "\n", tuple(split))
