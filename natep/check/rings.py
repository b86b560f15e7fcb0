"""Guard ring check."""

from __future__ import annotations

import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from natep.check.layout import read
from natep.tech import sky130

MAX_CUT_GAP = 1000      # longest stretch of a ring side without a licon, or without an mcon
CLUSTER = 2000          # devices whose diffusions, grown by this, touch share one line

LAYERS = ["tap", "diff", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "nwell"]
CONDUCTORS = ["li", "met1"]
CUTS = ["licon", "mcon"]

DEVICE_KINDS = ("NMOS", "PMOS")
RING_KINDS = ("p+", "n+")
GROUP_KEYS = ("name", "select", "rings")
BOUNDS = {"length_min": "long", "length_max": "long", "width_min": "wide", "width_max": "wide"}


class ExpectError(Exception):
    """An expectation file that cannot be read."""


@dataclass
class Select:
    """The devices that name a group: a device kind and bounds on the gate, in nm."""

    kind: str | None = None
    bounds: dict = field(default_factory=dict)

    def matches(self, device: Device) -> bool:
        if self.kind and device.kind != self.kind:
            return False
        for key, limit in self.bounds.items():
            value = device.length if key.startswith("length") else device.width
            if (value < limit) if key.endswith("min") else (value > limit):
                return False
        return True

    def __str__(self) -> str:
        limits = [f"{'at least' if key.endswith('min') else 'at most'} {_um(limit)} um {BOUNDS[key]}"
                  for key, limit in self.bounds.items()]
        return " ".join([self.kind or "MOS device", " and ".join(limits)]).strip()


@dataclass
class Group:
    name: str
    select: Select
    rings: list[str]    # innermost first


@dataclass
class Expect:
    kinds: dict[str, str]   # device kind -> ring kind that it needs
    groups: list[Group]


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
    """One gate, with the diffusion that holds it and the loops around that diffusion."""

    diff: kdb.Polygon
    kind: str | None
    length: int
    width: int
    rings: list[int] = field(default_factory=list)      # closed rings, innermost first
    broken: list[int] = field(default_factory=list)     # loops that are no ring


def _um(value: float) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _at(box: kdb.Box) -> str:
    centre = box.center()
    return f"({_um(centre.x)}, {_um(centre.y)}) um"


def _span(box: kdb.Box) -> str:
    return f"({_um(box.left)}, {_um(box.bottom)})-({_um(box.right)}, {_um(box.top)}) um"


def _plural(count: int, word: str) -> str:
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def _nest(kinds: list[str], found: bool = False) -> str:
    """Describe ring kinds, innermost first, as found around a device or as expected."""
    if not kinds:
        return "no closed ring"
    if found and len(kinds) == 1:
        return f"{kinds[0]} alone"
    return " inside ".join(kinds)


# Expectation file

def _um_to_nm(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ExpectError(f"{where} must be a positive number of um, not {value!r}")
    return round(value * 1000)


def _read_select(table, where: str) -> Select:
    if not isinstance(table, dict) or not table:
        raise ExpectError(f"{where}: select must be a table with at least one key")
    for key in table:
        if key != "kind" and key not in BOUNDS:
            raise ExpectError(f"{where}: select has unknown key {key!r}")
    kind = table.get("kind")
    if kind is not None and kind not in DEVICE_KINDS:
        raise ExpectError(f"{where}: select kind must be NMOS or PMOS, not {kind!r}")
    bounds = {key: _um_to_nm(table[key], f"{where}: select {key}") for key in BOUNDS if key in table}
    for size in ("length", "width"):
        low, high = bounds.get(f"{size}_min"), bounds.get(f"{size}_max")
        if low is not None and high is not None and low > high:
            raise ExpectError(f"{where}: select {size}_min is above {size}_max")
    return Select(kind, bounds)


def _read_tables(data: dict, where: str) -> Expect:
    """Read one [kinds] table and its [[group]] tables, each fault named after where."""
    # Ring kind of each device kind
    kinds = data.get("kinds")
    if not isinstance(kinds, dict):
        raise ExpectError(f"{where}: no [kinds] table")
    for key in kinds:
        if key not in DEVICE_KINDS:
            raise ExpectError(f"{where}: [kinds] has unknown key {key!r}")
    for key in DEVICE_KINDS:
        if kinds.get(key) not in RING_KINDS:
            raise ExpectError(f"{where}: [kinds] {key} must be p+ or n+, not {kinds.get(key)!r}")

    # Groups
    tables = data.get("group")
    if not isinstance(tables, list) or not tables:
        raise ExpectError(f"{where}: no [[group]] tables")
    groups = []
    for number, table in enumerate(tables, 1):
        at = f"{where}: group {number}"
        if not isinstance(table, dict):
            raise ExpectError(f"{at} is not a table")
        for key in table:
            if key not in GROUP_KEYS:
                raise ExpectError(f"{at} has unknown key {key!r}")
        for key in GROUP_KEYS:
            if key not in table:
                raise ExpectError(f"{at} has no {key}")
        name, rings = table["name"], table["rings"]
        if not isinstance(name, str) or not name.strip():
            raise ExpectError(f"{at}: name must be a non-empty string")
        at = f"{at} ({name})"
        if not isinstance(rings, list) or not rings or not all(r in RING_KINDS for r in rings):
            raise ExpectError(f"{at}: rings must be a non-empty list of p+ and n+, innermost first")
        if name in (g.name for g in groups):
            raise ExpectError(f"{at}: group name {name!r} is used twice")
        groups.append(Group(name, _read_select(table["select"], at), list(rings)))
    return Expect(dict(kinds), groups)


def read_expect(path: str | Path, cell: str | None = None) -> Expect:
    """Read the expectation of the top cell named cell, the whole file or its [cell.NAME] table."""
    path = Path(path)
    if not path.is_file():
        raise ExpectError(f"{path}: no such file")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise ExpectError(f"{path}: not valid TOML ({e})") from None

    for key in data:
        if key not in ("kinds", "group", "cell"):
            raise ExpectError(f"{path}: unknown key {key!r}")
    if "cell" not in data:
        return _read_tables(data, str(path))

    # Refuse a file of both forms, or one without a cell table
    if cell is None:
        raise ExpectError(f"{path}: holds [cell.NAME] tables, so the top cell name is needed")
    if "kinds" in data or "group" in data:
        raise ExpectError(f"{path}: top-level [kinds] or [[group]] beside [cell.NAME] tables, "
                          f"keep one form (checking top cell {cell})")
    cells = data["cell"]
    if not isinstance(cells, dict):
        raise ExpectError(f"{path}: cell must hold [cell.NAME] tables, not {cells!r} (checking top cell {cell})")
    if not cells:
        raise ExpectError(f"{path}: no [cell.NAME] tables (checking top cell {cell})")

    # Read every cell table, so that a fault in one is found whichever cell is checked
    expects = {}
    for name, table in cells.items():
        if not isinstance(table, dict):
            raise ExpectError(f"{path}: [cell.{name}] is not a table")
        if not table:
            raise ExpectError(f"{path}: [cell.{name}] is empty")
        for key in table:
            if key not in ("kinds", "group"):
                raise ExpectError(f"{path}: [cell.{name}] has unknown key {key!r}")
        expects[name] = _read_tables(table, f"{path}: cell {name}")

    if cell not in expects:
        raise ExpectError(f"{path}: no [cell.{cell}] table for top cell {cell} (tables: {', '.join(expects)})")
    return expects[cell]


# Layout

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


def _kind(diff: kdb.Region, layers: dict) -> str | None:
    kinds = _implant(diff, layers, [("NMOS", ["nsdm"]), ("PMOS", ["psdm", "nwell"])])
    return kinds[0] if len(kinds) == 1 else None


def _why(diff: kdb.Region, layers: dict) -> str:
    """Return why a diffusion has no device kind."""
    n = (diff - layers["nsdm"]).is_empty()
    p = (diff - layers["psdm"]).is_empty()
    if n and p:
        return "lies in both nsdm and psdm"
    if p:
        return "lies in psdm outside nwell"
    return "lies wholly in neither nsdm nor psdm"


def _gate_size(gate: kdb.Polygon, diff: kdb.Region) -> tuple[int, int]:
    """Return the length and width of a gate, its channel running towards the diffusion beside it."""
    box = gate.bbox()
    beside = kdb.Region()
    beside.insert(kdb.Box(box.left - 1, box.bottom, box.left, box.top))
    beside.insert(kdb.Box(box.right, box.bottom, box.right + 1, box.top))
    if not (beside & diff).is_empty():
        return box.width(), box.height()
    return box.height(), box.width()


def find_devices(layers: dict, loops: list[Loop]) -> tuple[list[Device], list[str]]:
    """Return every gate of the layout with its loops, and a line for each diffusion of no device kind."""
    devices, out = [], []
    gates = (layers["poly"] & layers["diff"]).merged()
    for diff in layers["diff"].interacting(gates).each():
        region = kdb.Region(diff)
        kind = _kind(region, layers)
        own = gates.interacting(region)
        if kind is None:
            gates_held = _plural(own.count(), "gate")
            out.append(f"MOS diffusion with {gates_held} at {_at(diff.bbox())} {_why(region, layers)}")

        # Find the loops around the whole diffusion, innermost first
        around = [i for i, loop in enumerate(loops)
                  if diff.bbox().inside(loop.hole.bbox()) and (region - loop.hole).is_empty()]
        around.sort(key=lambda i: (loops[i].hole.area(), loops[i].band.bbox().left, loops[i].band.bbox().bottom))
        rings = [i for i in around if loops[i].ring]
        broken = [i for i in around if not loops[i].ring]
        for gate in own.each():
            length, width = _gate_size(gate, region)
            devices.append(Device(diff, kind, length, width, rings, broken))
    return devices, out


def _clusters(devices: list[Device]) -> list[list[Device]]:
    """Split devices into sets whose diffusions, grown by CLUSTER, touch."""
    grown = kdb.Region()
    for diff in {d.diff for d in devices}:
        grown.insert(diff.sized(CLUSTER))
    out = []
    for blob in grown.merged().each():
        area = kdb.Region(blob)
        out.append([d for d in devices if not (kdb.Region(d.diff) & area).is_empty()])
    return sorted(out, key=lambda ds: (_box(ds).left, _box(ds).bottom))


def _box(devices: list[Device]) -> kdb.Box:
    box = kdb.Box()
    for device in devices:
        box += device.diff.bbox()
    return box


def _near(devices: list[Device]) -> str:
    return _at(_box(devices))


def problems(gds: str | Path, expect: str | Path, tech=sky130) -> tuple[list[str], str]:
    """Return the problem lines of a layout against its expectation file, and a summary for a clean one."""
    ly, top = read(gds)
    wanted = read_expect(expect, top.name)
    layers = {name: _layer(ly, top, tech, name) for name in LAYERS}
    out: list[str] = []

    # Find the tap loops and the rings among them
    loops = find_loops(layers)
    for loop in loops:
        line = _loop_problem(loop)
        if line:
            out.append(line)
    rings = [i for i, loop in enumerate(loops) if loop.ring]

    # Find every gate, and report diffusions of no implant
    devices, lines = find_devices(layers, loops)
    out += lines

    told: set[int] = set()
    groups_of: dict[int, list[str]] = {}
    found = []
    for group in wanted.groups:
        chosen = [d for d in devices if group.select.matches(d)]
        if not chosen:
            out.append(f"{group.name}: no {group.select} in the layout")
            continue

        # Check the rings around each chosen device, innermost first. Skip a device inside a
        # broken loop, because the loop has had its own line.
        depth = len(group.rings)
        wrong = [d for d in chosen if [loops[i].kind for i in d.rings[:depth]] != group.rings]
        wrong_ids = {id(d) for d in wrong}
        told |= wrong_ids
        by_nest: dict[tuple, list[Device]] = {}
        for device in wrong:
            if not device.broken:
                by_nest.setdefault(tuple(loops[i].kind for i in device.rings[:depth]), []).append(device)
        for nest, stray in sorted(by_nest.items()):
            lead = "guard ring missing: " if Counter(group.rings) - Counter(nest) else ""
            for cluster in _clusters(stray):
                verb = "lies" if len(cluster) == 1 else "lie"
                out.append(f"{lead}{group.name}: {_plural(len(cluster), 'MOS device')} near {_near(cluster)} "
                           f"{verb} in {_nest(list(nest), found=True)}, {_nest(group.rings)} expected")

        # The group's units are the innermost rings of its chosen devices, and every device in them belongs
        units = sorted({d.rings[0] for d in chosen if id(d) not in wrong_ids})
        for unit in units:
            groups_of.setdefault(unit, []).append(group.name)
        members = [d for d in devices if any(u in d.rings for u in units)]
        found.append((group, len(units), len(members)))

        # Check that each member sits in a ring of the kind that its device kind needs
        stray = []
        for device in members:
            if device.kind is None or id(device) in told:
                continue
            needs = wanted.kinds[device.kind]
            if any(loops[i].kind == needs for i in device.rings):
                continue
            if not any(loops[i].kind in (needs, None) for i in device.broken):
                stray.append(device)
            told.add(id(device))
        for kind in DEVICE_KINDS:
            of_kind = [d for d in stray if d.kind == kind]
            for cluster in _clusters(of_kind) if of_kind else []:
                out.append(f"guard ring missing: {group.name}: {len(cluster)} {kind} outside any closed "
                           f"{wanted.kinds[kind]} ring near {_near(cluster)}")

    # Report a ring that is the innermost of two groups
    for unit, names in sorted(groups_of.items()):
        if len(names) > 1:
            out.append(f"{' and '.join(names)} share the {loops[unit].kind} ring at {_span(loops[unit].band.bbox())}")

    kinds = [loops[i].kind for i in rings]
    parts = [f"{_plural(len(rings), 'closed tap ring')} ({kinds.count('p+')} p+, {kinds.count('n+')} n+)"]
    for group, units, members in found:
        parts.append(f"{group.name}: {_plural(members, 'MOS device')} in {units} x ({_nest(group.rings)})")
    summary = "; ".join(parts) + "; each device inside a ring of its kind"
    return out, summary
