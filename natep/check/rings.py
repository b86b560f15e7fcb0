"""Guard ring check."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from natep.check.layout import read
from natep.tech import sky130

MAX_CUT_GAP = 1000      # longest stretch of a ring side without a licon, or without an mcon
CLUSTER = 2000          # unringed devices whose diffusions, grown by this, touch share one missing ring

LAYERS = ["tap", "diff", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "nwell"]
CONDUCTORS = ["li", "met1"]
CUTS = ["licon", "mcon"]
GROUP_KEYS = ("name", "cells", "devices", "rings")

# Ring kind that each device needs
RING_OF = {"NMOS": "p+", "PMOS": "n+"}


class ExpectError(Exception):
    """An expectation file that cannot be read."""


@dataclass
class Group:
    name: str
    cells: list[str]
    devices: int
    rings: int


@dataclass
class Loop:
    """One hole of a merged tap polygon, with the polygon around it as its band."""

    band: kdb.Polygon
    hole: kdb.Region
    implants: list[str]     # ring kinds whose implant covers the whole band
    open: list[str]

    @property
    def kind(self) -> str | None:
        return self.implants[0] if len(self.implants) == 1 else None

    @property
    def ring(self) -> bool:
        return self.kind is not None and not self.open


@dataclass
class Device:
    """One gate, known by the diffusion polygon that holds it."""

    diff: kdb.Polygon
    kind: str | None
    rings: list[int] = field(default_factory=list)


def _um(value: float) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _at(box: kdb.Box) -> str:
    centre = box.center()
    return f"({_um(centre.x)}, {_um(centre.y)}) um"


def _span(box: kdb.Box) -> str:
    return f"({_um(box.left)}, {_um(box.bottom)})-({_um(box.right)}, {_um(box.top)}) um"


def _plural(count: int, word: str) -> str:
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def read_expect(path: str | Path) -> list[Group]:
    """Read the [[group]] tables of an expectation file, or raise ExpectError."""
    path = Path(path)
    if not path.is_file():
        raise ExpectError(f"{path}: no such file")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise ExpectError(f"{path}: not valid TOML ({e})") from None

    # Allow [[group]] alone at the top level
    for key in data:
        if key != "group":
            raise ExpectError(f"{path}: unknown key {key!r}")
    tables = data.get("group")
    if not isinstance(tables, list) or not tables:
        raise ExpectError(f"{path}: no [[group]] tables")

    groups = []
    for number, table in enumerate(tables, 1):
        where = f"{path}: group {number}"
        if not isinstance(table, dict):
            raise ExpectError(f"{where} is not a table")
        for key in table:
            if key not in GROUP_KEYS:
                raise ExpectError(f"{where} has unknown key {key!r}")
        for key in GROUP_KEYS:
            if key not in table:
                raise ExpectError(f"{where} has no {key}")
        name, cells = table["name"], table["cells"]
        if not isinstance(name, str) or not name.strip():
            raise ExpectError(f"{where}: name must be a non-empty string")
        if not isinstance(cells, list) or not cells or not all(isinstance(c, str) and c for c in cells):
            raise ExpectError(f"{where} ({name}): cells must be a non-empty list of cell names")
        for key in ("devices", "rings"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ExpectError(f"{where} ({name}): {key} must be a whole number of at least 1, not {value!r}")
        if name in (g.name for g in groups):
            raise ExpectError(f"{where}: group name {name!r} is used twice")
        groups.append(Group(name, list(cells), table["devices"], table["rings"]))
    return groups


def _layer(ly: kdb.Layout, cell: kdb.Cell, tech, name: str) -> kdb.Region:
    """Return a layer of the cell and its subcells, flattened and merged, or nothing where absent."""
    index = ly.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _closed(region: kdb.Region, hole: kdb.Region) -> bool:
    """Return whether a polygon of region, which lies outside the hole, runs all round it."""
    for polygon in region.merged().each():
        if polygon.holes() and (hole - kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))).is_empty():
            return True
    return False


def _implant(region: kdb.Region, layers: dict, wanted: list[tuple[str, list[str]]]) -> list[str]:
    """Return the names whose layers all cover the region."""
    return [name for name, needs in wanted if all((region - layers[n]).is_empty() for n in needs)]


def find_loops(layers: dict) -> list[Loop]:
    """Return every hole of the merged tap with its kind and the layers on which it is open."""
    loops = []
    for polygon in layers["tap"].each():
        band = kdb.Region(polygon)
        implants = _implant(band, layers, [("p+", ["psdm"]), ("n+", ["nsdm"])])

        # Clip the conductors to the band, and grow the cuts by half the largest gap first
        runs = {name: layers[name] & band for name in CONDUCTORS}
        for name in CUTS:
            runs[name] = (layers[name] & band).sized(MAX_CUT_GAP // 2) & band

        for index in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            open_on = [name for name in CONDUCTORS + CUTS if not _closed(runs[name], hole)]
            loops.append(Loop(polygon, hole, implants, open_on))
    return loops


def _loop_problem(loop: Loop) -> str | None:
    kind = f"{loop.kind} tap loop" if loop.kind else "tap loop"
    where = f"guard ring missing: {kind} at {_span(loop.band.bbox())}"
    if loop.open:
        return f"{where} is open on {', '.join(loop.open)}"
    if len(loop.implants) > 1:
        return f"{where} lies in both psdm and nsdm"
    if loop.kind is None:
        return f"{where} lies wholly in neither psdm nor nsdm"
    return None


class _Diffusions:
    """The merged diffusion of the top cell, each polygon's implant found once."""

    def __init__(self, layers: dict):
        self.layers = layers
        self.kinds: dict[kdb.Polygon, str | None] = {}

    def holder(self, gate: kdb.Polygon) -> kdb.Polygon | None:
        found = list(self.layers["diff"].interacting(kdb.Region(gate)).each())
        return found[0] if found else None

    def kind(self, diff: kdb.Polygon) -> str | None:
        if diff not in self.kinds:
            kinds = _implant(kdb.Region(diff), self.layers, [("NMOS", ["nsdm"]), ("PMOS", ["psdm", "nwell"])])
            self.kinds[diff] = kinds[0] if len(kinds) == 1 else None
        return self.kinds[diff]

    def why(self, diff: kdb.Polygon) -> str:
        """Return why a diffusion has no device kind."""
        region = kdb.Region(diff)
        n = (region - self.layers["nsdm"]).is_empty()
        p = (region - self.layers["psdm"]).is_empty()
        if n and p:
            return "lies in both nsdm and psdm"
        if p:
            return "lies in psdm outside nwell"
        return "lies wholly in neither nsdm nor psdm"


def _instances(ly: kdb.Layout, top: kdb.Cell, cell: kdb.Cell) -> list[kdb.ICplxTrans]:
    """Return the transformation into the top cell of every placement of cell, at any depth."""
    if cell.cell_index() == top.cell_index():
        return [kdb.ICplxTrans()]
    it = kdb.RecursiveInstanceIterator(ly, top)
    it.targets = [cell.cell_index()]
    out = []
    while not it.at_end():
        out.append(it.trans() * it.inst_trans())
        it.next()
    return out


def _gates(ly: kdb.Layout, cell: kdb.Cell, tech) -> list[kdb.Polygon]:
    poly, diff = (_layer(ly, cell, tech, name) for name in ("poly", "diff"))
    return list((poly & diff).merged().each())


def _clusters(devices: list[Device]) -> list[list[Device]]:
    """Split devices into sets whose diffusions, grown by CLUSTER, touch."""
    grown = kdb.Region()
    for device in devices:
        grown.insert(device.diff.sized(CLUSTER))
    out = []
    for blob in grown.merged().each():
        area = kdb.Region(blob)
        out.append([d for d in devices if not (kdb.Region(d.diff) & area).is_empty()])
    return sorted(out, key=lambda ds: (ds[0].diff.bbox().left, ds[0].diff.bbox().bottom))


def problems(gds: str | Path, expect: str | Path, tech=sky130) -> tuple[list[str], str]:
    """Return the problem lines of a layout against its expectation file, and a summary for a clean one."""
    groups = read_expect(expect)
    ly, top = read(gds)
    layers = {name: _layer(ly, top, tech, name) for name in LAYERS}
    out: list[str] = []

    # Find the tap loops and the rings among them
    loops = find_loops(layers)
    for loop in loops:
        line = _loop_problem(loop)
        if line:
            out.append(line)
    rings = [i for i, loop in enumerate(loops) if loop.ring]
    bad = [loop for loop in loops if not loop.ring]

    # Report devices of no implant anywhere in the top cell
    diffs = _Diffusions(layers)
    gates = kdb.Region()
    for gate in (layers["poly"] & layers["diff"]).merged().each():
        gates.insert(gate)
    for diff in layers["diff"].interacting(gates).each():
        if diffs.kind(diff) is None:
            count = gates.interacting(kdb.Region(diff)).count()
            out.append(f"MOS diffusion with {_plural(count, 'gate')} at {_at(diff.bbox())} {diffs.why(diff)}")

    total = 0
    for group in groups:
        # Collect the gates of every placement of the group's cells, in top coordinates
        devices: list[Device] = []
        absent = []
        for name in group.cells:
            cell = ly.cell(name)
            places = _instances(ly, top, cell) if cell is not None else []
            if not places:
                absent.append(name)
                continue
            own = _gates(ly, cell, tech)
            for trans in places:
                for gate in own:
                    placed = gate.transformed(trans)
                    diff = diffs.holder(placed)
                    if diff is not None:
                        devices.append(Device(diff, diffs.kind(diff)))
        for name in absent:
            out.append(f"{group.name}: no cell {name} in the layout")
        if absent:
            continue
        total += len(devices)
        if len(devices) != group.devices:
            out.append(f"{group.name}: {_plural(len(devices), 'MOS device')}, {group.devices} expected")

        # Find the rings of the right kind around each device
        unringed = []
        for device in devices:
            if device.kind is None:
                continue
            wanted = RING_OF[device.kind]
            diff = kdb.Region(device.diff)
            device.rings = [i for i in rings if loops[i].kind == wanted and (diff - loops[i].hole).is_empty()]
            if not device.rings:
                # Skip a device inside a broken loop of its kind, because the loop has had its own line
                told = any(loop.kind in (wanted, None) and (diff - loop.hole).is_empty() for loop in bad)
                if not told:
                    unringed.append(device)

        for kind in ("NMOS", "PMOS"):
            stray = [d for d in unringed if d.kind == kind]
            for cluster in _clusters(stray) if stray else []:
                box = kdb.Box()
                for device in cluster:
                    box += device.diff.bbox()
                out.append(f"guard ring missing: {group.name}: {len(cluster)} {kind} outside any closed "
                           f"{RING_OF[kind]} ring near {_at(box)}")

        # Compare the ring count only when every device has its ring, so as not to report twice
        if devices and all(d.rings for d in devices):
            held = len({i for d in devices for i in d.rings})
            if held != group.rings:
                lead = "guard ring missing: " if held < group.rings else ""
                out.append(f"{lead}{group.name}: {_plural(held, 'ring')} of its kind around its devices, "
                           f"{group.rings} expected")

    kinds = [loops[i].kind for i in rings]
    summary = (f"{_plural(len(rings), 'closed tap ring')} ({kinds.count('p+')} p+, {kinds.count('n+')} n+); "
               f"{_plural(len(groups), 'group')}, {_plural(total, 'MOS device')}, each inside a ring of its kind")
    return out, summary
