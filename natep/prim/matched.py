"""Matched MOS primitives."""

from __future__ import annotations

from natep.circuit import Device, Subckt
from natep.layout import matched as ml
from natep.layout import mos as mosl
from natep.layout.draw import new_layout
from natep.prim.cell import Cell, ParamError, check_count, check_length

MAX_FINGERS = 64
MAX_DUMMIES = 8
MAX_RATIO = 8
MAX_ROWS = 8
PATTERNS = ("ABBA", "ABAB")
TYPES = {"n": "nfet", "p": "pfet"}


def _even(name: str, value, lo: int, hi: int) -> int:
    v = check_count(name, value, lo, hi)
    if v % 2:
        raise ParamError(f"{name} = {v} must be even")
    return v


def unit_order(units: int, pattern: str = "ABBA") -> list[str]:
    """Return the devices of a row of units of A and B, each device holding units / 2."""
    half = units // 2
    if pattern == "ABAB":
        return ["A", "B"] * half
    return [dev for i in range(half) for dev in (("A", "B") if i % 2 == 0 else ("B", "A"))]


def spread(total: int, count: int) -> list[int]:
    """Return count places among total, spread evenly and symmetric about the middle where they can be."""
    places = []
    for j in range((count + 1) // 2):
        p = ((2 * j + 1) * total - count) // (2 * count)
        places += [p, total - 1 - p]
    if count % 2:
        places.pop()
    return sorted(set(places))


class Matched(Cell):
    """Units of two fingers around a shared drain, in rows with dummies at both ends."""

    kind = "matched"

    def __init__(self, w, l, m, dummies=2, ring=False, type="n", name=None, tech="sky130"):
        super().__init__(name, tech)
        t = self.tech
        if type not in TYPES:
            raise ParamError(f"type must be n or p, not {type!r}")
        self.type = type
        self.mos = TYPES[type]
        self.w = check_length("w", w, t.MOS_W_MIN, t.MOS_W_MAX)
        self.l = check_length("l", l, t.MOS_L_MIN, t.MOS_L_MAX, step_nm=10)
        self.m = _even("m", m, 2, MAX_FINGERS)
        self.dummies = _even("dummies", dummies, 0, MAX_DUMMIES)
        if not isinstance(ring, bool):
            raise ParamError(f"ring must be true or false, not {ring!r}")
        self.ring = ring

    # Given by each kind
    def rows(self) -> list[list[str]]:
        raise NotImplementedError

    def nets(self) -> dict[str, tuple[str, str]]:
        """Return the drain and gate net of each device, two matched devices unless a kind says otherwise."""
        return {"A": ("DA", "GA"), "B": ("DB", "GB")}

    def names(self) -> dict[str, str]:
        return {"A": "MA", "B": "MB", **({"dummy": "MDUM"} if self.dummies else {})}

    def params(self) -> dict:
        return {"w": self.w / 1000, "l": self.l / 1000, "m": self.m, "dummies": self.dummies,
                "ring": self.ring, "type": self.type}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        rows = self.rows()
        nf = 2 * len(rows[0]) + self.dummies
        end = self.dummies // 2
        sides: dict[str, list[list[tuple[int, int]]]] = {}
        for row in rows:
            per_row: dict[str, list[tuple[int, int]]] = {}
            for u, dev in enumerate(row):
                left = end + 2 * u
                per_row.setdefault(dev, []).extend([(left + 1, left), (left + 1, left + 2)])
            if end:
                per_row["dummy"] = [(f + 1, f) for f in list(range(end)) + list(range(nf - end, nf))]
            for dev, fingers in per_row.items():
                sides.setdefault(dev, []).append(fingers)

        # Devices, the dummies last, each with the junctions of its drawn strips
        nets = dict(self.nets())
        nets["dummy"] = ("S", "S")
        for dev, name in self.names().items():
            drain, gate = nets[dev]
            copies = sum(len(f) for f in sides[dev])
            junctions = _mean_junctions(self.w, nf, sides[dev])
            s.add(Device(name, self.mos, {"d": drain, "g": gate, "s": "S", "b": "B"},
                         {"w": self.w / 1000, "l": self.l / 1000, "m": copies, **junctions}))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        rows = self.rows()
        try:
            arr = ml.draw_array(d, self.mos, self.w, self.l, rows, self.nets(), self.dummies, ring=self.ring)
        except ValueError as e:
            raise ParamError(str(e)) from None
        for net, (x, y, layer) in arr.ports.items():
            d.label(self.tech.LABEL_OF[layer], net, x, y)
        d.meta = {"ties": arr.ties, "array": arr}
        return ly, d


def _mean_junctions(w: int, nf: int, rows: list[list[tuple[int, int]]]) -> dict:
    """Return the junctions of one copy, averaged over the device's fingers in every row."""
    copies = sum(len(r) for r in rows)
    total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for sides in rows:
        one = mosl.junctions(w, nf, sides)
        for key in total:
            total[key] += one[key] * len(sides)
    return {key: round(value / copies, 6) for key, value in total.items()}


class Pair(Matched):
    """Two matched devices with a common source, interdigitated in one row."""

    kind = "pair"
    ports = ["DA", "DB", "GA", "GB", "S", "B"]

    def __init__(self, w, l, m, dummies=2, ring=False, pattern="ABBA", type="n", name=None, tech="sky130"):
        super().__init__(w, l, m, dummies, ring, type, name, tech)
        if pattern not in PATTERNS:
            raise ParamError(f"pattern must be ABBA or ABAB, not {pattern!r}")
        self.pattern = pattern

    def params(self) -> dict:
        return {**super().params(), "pattern": self.pattern}

    def rows(self):
        return [unit_order(self.m, self.pattern)]


class Mirror(Matched):
    """A current mirror: the reference's units spread among the outputs' in one row."""

    kind = "mirror"
    ports = ["IN", "OUT", "S", "B"]

    def __init__(self, w, l, m, ratio, dummies=2, ring=False, type="n", name=None, tech="sky130"):
        super().__init__(w, l, m, dummies, ring, type, name, tech)
        self.ratio = check_count("ratio", ratio, 1, MAX_RATIO)
        if self.m * (1 + self.ratio) > MAX_FINGERS:
            raise ParamError(f"m = {self.m} at ratio {self.ratio} makes {self.m * (1 + self.ratio)} fingers, "
                             f"over {MAX_FINGERS}")

    def params(self) -> dict:
        return {**super().params(), "ratio": self.ratio}

    def rows(self):
        refs = self.m // 2
        total = refs * (1 + self.ratio)
        places = set(spread(total, refs))
        return [["R" if i in places else "O" for i in range(total)]]

    def nets(self):
        return {"R": ("IN", "IN"), "O": ("OUT", "IN")}

    def names(self):
        return {"R": "MREF", "O": "MOUT", **({"dummy": "MDUM"} if self.dummies else {})}


class Centroid(Matched):
    """Two matched devices in a common-centroid array: each row is the one below with A and B swapped."""

    kind = "centroid"
    ports = ["DA", "DB", "GA", "GB", "S", "B"]

    def __init__(self, w, l, m, rows=2, devices=2, dummies=2, ring=False, type="n", name=None, tech="sky130"):
        super().__init__(w, l, m, dummies, ring, type, name, tech)
        if check_count("devices", devices, 2, 2) != 2:
            raise ParamError("a centroid array holds 2 devices")
        self.devices = 2
        self.row_count = _even("rows", rows, 2, MAX_ROWS)
        if self.m % (2 * self.row_count):
            raise ParamError(f"m = {self.m} does not split into two-finger units over {self.row_count} rows")

    def params(self) -> dict:
        return {**super().params(), "rows": self.row_count, "devices": self.devices}

    def rows(self):
        base = unit_order(self.m // self.row_count, "ABBA")
        swap = {"A": "B", "B": "A"}
        return [base if r % 2 == 0 else [swap[dev] for dev in base] for r in range(self.row_count)]


KINDS = {"pair": Pair, "mirror": Mirror, "centroid": Centroid}
