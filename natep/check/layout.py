"""Layout checks: port labels, net wiring and ring ties."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = [("mcon", "li", "met1"), ("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4")]
LABELS = {f"{m}_label": m for m in METALS}


class LayoutError(Exception):
    """A layout that cannot be read or checked."""


def read(gds: str | Path) -> tuple[kdb.Layout, kdb.Cell]:
    """Read a GDS with one top cell, or raise LayoutError."""
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise LayoutError(f"{path}: not a readable GDS ({str(e).splitlines()[0]})") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    return ly, tops[0]


def labels(ly: kdb.Layout, cell: kdb.Cell, tech) -> list[tuple[str, str]]:
    """Return (text, label layer) of every label drawn in the cell itself."""
    out = []
    for name in LABELS:
        index = ly.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                out.append((shape.text_string, name))
    return sorted(out)


def port_problems(gds: str | Path, ports: list[str], tech) -> list[str]:
    """Return one line for each port not labelled exactly once in the top cell, and each stray label."""
    ly, top = read(gds)
    problems = []
    texts = [text for text, _ in labels(ly, top, tech)]
    for port in ports:
        count = texts.count(port)
        if count != 1:
            problems.append(f"port {port} is labelled {count} times in the top cell")
    for text in sorted(set(texts) - set(ports)):
        problems.append(f"label {text} in the top cell is not a port")
    for index in top.called_cells():
        cell = ly.cell(index)
        for text, layer in labels(ly, cell, tech):
            problems.append(f"label {text} on {layer} in subcell {cell.name}")
    return sorted(set(problems))


def _metal_netlist(ly: kdb.Layout, top: kdb.Cell, tech) -> tuple[kdb.LayoutToNetlist, dict]:
    """Extract the nets of li and the metals, named by their labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    layers = {}
    for name in METALS + [c for c, _, _ in CUTS]:
        layers[name] = l2n.make_layer(ly.layer(*tech.LAYERS[name]), name)
        l2n.connect(layers[name])
    for cut, below, above in CUTS:
        l2n.connect(layers[cut], layers[below])
        l2n.connect(layers[cut], layers[above])
    for label, metal in LABELS.items():
        text = l2n.make_text_layer(ly.layer(*tech.LAYERS[label]), label)
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers


def wiring_um(gds: str | Path, nets: list[str], tech) -> dict[str, float]:
    """Return the wire length of each named net: half the perimeter of its merged shapes on every metal, um."""
    ly, top = read(gds)
    l2n, layers = _metal_netlist(ly, top, tech)
    circuit = l2n.netlist().circuit_by_name(top.name)
    out = {}
    for name in nets:
        net = circuit.net_by_name(name) if circuit else None
        if net is None:
            raise LayoutError(f"{gds}: no net labelled {name}")
        total = 0
        for metal in METALS:
            region = l2n.shapes_of_net(net, layers[metal], True)
            total += region.merged().perimeter()
        out[name] = total / 2 * ly.dbu
    return out


def mismatch(lengths: dict[str, float], a: str, b: str) -> float:
    """Return the difference of two nets' lengths over the longer one."""
    la, lb = lengths[a], lengths[b]
    if la <= 0 or lb <= 0:
        raise LayoutError(f"net {a if la <= 0 else b} has no wiring")
    return abs(la - lb) / max(la, lb)


def net_at(gds: str | Path, points: list[tuple[str, int, int]], tech) -> list[str]:
    """Return the label of the net under each (metal, x, y) point in nm, or '' for an unlabelled net."""
    ly, top = read(gds)
    l2n, layers = _metal_netlist(ly, top, tech)
    out = []
    for metal, x, y in points:
        net = l2n.probe_net(layers[metal], kdb.DPoint(x * ly.dbu, y * ly.dbu))
        if net is None:
            raise LayoutError(f"no {metal} at ({x}, {y}) nm")
        out.append(net.name or "")
    return out


def ring_problems(gds: str | Path, rings: list[tuple], tech) -> list[str]:
    """Return one line for each ring whose met1 is not on the net of the body rail it encloses.

    rings holds (name, ring point, body point), each point (metal, x, y) in nm.
    """
    points = [p for _, ring, body in rings for p in (ring, body)]
    nets = net_at(gds, points, tech)
    problems = []
    for i, (name, _, _) in enumerate(rings):
        ring_net, body_net = nets[2 * i], nets[2 * i + 1]
        if not ring_net or ring_net != body_net:
            problems.append(f"ring {name} is on net {ring_net or '(unlabelled)'}, its body on {body_net or '(unlabelled)'}")
    return problems
