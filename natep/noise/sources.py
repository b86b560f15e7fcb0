"""Noise sources on the stage nets of a netlist"""

from __future__ import annotations

import math

from natep.noise.density import NoiseError
from natep.sim.config import SimError
from natep.sim.extracted import logical_lines

# Stage kinds that set a gap. The input inverter and the synchroniser settle long before
# either gap starts, so their noise does not reach it.
STAGE_KINDS = ("nand", "delay", "drv1", "drv2", "drv3")

ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3}


def stages(block) -> list:
    """Return every stage instance of the block that sets a gap, with its kind."""
    kinds = {cell.name: role for role, cell in block.parts().items() if role in STAGE_KINDS}
    return [(instance, kinds[instance.subckt.name]) for instance in block.circuit().instances
            if instance.subckt.name in kinds]


def stage_nets(block) -> dict[str, str]:
    """Return the output net of every stage of the block that sets a gap, with its kind."""
    nets = {instance.conns["Y"]: kind for instance, kind in stages(block)}
    missing = [kind for kind in STAGE_KINDS if kind not in nets.values()]
    if missing:
        raise NoiseError(f"block {block.name} has no stage of kind {', '.join(missing)}")
    return nets


def amplitude(density: float, nt: float) -> float:
    """Return the source's rms NA for a one-sided white density in A^2/Hz and a sample time in s."""
    if not (math.isfinite(density) and density > 0):
        raise NoiseError(f"noise density {density!r} A^2/Hz is not a positive number")
    if not (math.isfinite(nt) and nt > 0):
        raise NoiseError(f"noise sample time {nt!r} s is not a positive number")
    return math.sqrt(density / (2 * nt))


def largest(amplitudes: dict[str, float]) -> tuple[str, float]:
    """Return the stage kind with the largest NA, and the NA."""
    if not amplitudes:
        raise NoiseError("no noise amplitudes")
    kind = max(amplitudes, key=lambda name: amplitudes[name])
    return kind, amplitudes[kind]


def _body(text: str, cell: str) -> list[str]:
    """Return the element lines of one subcircuit."""
    try:
        lines = [line for _, line in logical_lines(text, "netlist")]
    except SimError as error:
        raise NoiseError(str(error)) from None
    body: list[str] | None = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if body is not None:
                raise NoiseError(f"subcircuit {cell} is defined twice")
            body = [" ".join(words[2:])]
        elif head == ".ends" and body is not None and not body[-1].startswith(".ends"):
            body.append(".ends")
        elif body is not None and body[-1] != ".ends":
            body.append(line)
    if body is None:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    if body[-1] != ".ends":
        raise NoiseError(f"subcircuit {cell} has no .ends")
    return body[:-1]


def nodes(text: str, cell: str) -> set[str]:
    """Return the node names of a subcircuit, its ports included, in lower case."""
    body = _body(text, cell)
    found = {word.lower() for word in body[0].split() if "=" not in word}
    for line in body[1:]:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
        elif letter in ELEMENT_NODES:
            terminals = words[1:1 + ELEMENT_NODES[letter]]
        else:
            continue
        found.update(word.lower() for word in terminals)
    return found


def find_nets(text: str, cell: str, nets: list[str]) -> None:
    """Refuse a netlist in which a stage net is absent from the cell."""
    present = nodes(text, cell)
    missing = [net for net in nets if net.lower() not in present]
    if missing:
        raise NoiseError(f"stage net {', '.join(missing)} not found in subcircuit {cell}")


def source(name: str, node: str, na: float, nt: float) -> str:
    """Return a Gaussian current source from ground into a node, held for NT per value."""
    return f"I{name} 0 {node} dc 0 trrandom(2 {nt:.6e} 0 {na:.6e} 0)"


def parse_seeds(text: str) -> dict[str, int]:
    """Read corner=seed pairs such as tt=11,ss=12; a seed is a whole number from 1 up."""
    seeds: dict[str, int] = {}
    for pair in text.split(","):
        corner, equals, number = pair.strip().partition("=")
        if not equals or not corner or not number.strip().isdigit() or int(number) < 1:
            raise NoiseError(f"seed {pair.strip()!r} is not corner=N with N a whole number from 1 up")
        if corner in seeds:
            raise NoiseError(f"corner {corner} has two seeds")
        seeds[corner] = int(number)
    return seeds


def with_sources(text: str, cell: str, amplitudes: dict[str, float], nt: float) -> str:
    """Return the netlist with a noise current source from ground into each net of the cell."""
    find_nets(text, cell, list(amplitudes))
    sources = [source(f"noise_{net.lower()}", net.lower(), na, nt) for net, na in amplitudes.items()]
    return insert(text, cell, ["* noise sources on the stage nets", *sources])


def insert(text: str, cell: str, added: list[str]) -> str:
    """Return the netlist with lines added at the end of one subcircuit."""
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            return "\n".join(lines[:index] + added + lines[index:]) + "\n"
    raise NoiseError(f"subcircuit {cell} has no .ends")
