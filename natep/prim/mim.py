"""MiM capacitor cells."""

from __future__ import annotations

import math

import klayout.db as kdb

from natep.circuit import Device, Subckt
from natep.layout import mim as miml
from natep.layout.draw import new_layout
from natep.prim.cell import Cell, check_count, check_length

MAX_RATIO = 4
TRACK = 1000        # met4 track that joins the top plates of one device
TRACK_GAP = 2500    # met3 edge to a met4 track, which keeps each track away from the other device's plates


def check_side(cell: Cell, name: str, value) -> int:
    t = cell.tech
    return check_length(name, value, t.MIM_SIDE_MIN, t.MIM_SIDE_MAX)


def unit_order(ratio: int) -> list[str]:
    """Return the row of 2 units of A and 2 * ratio of B, symmetric about its middle.

    A takes the pair of places whose offset from the middle is nearest the root mean
    square offset of the whole row, so that both devices share the centroid and come
    near in their spread.
    """
    n = 2 + 2 * ratio
    rms = math.sqrt((n * n - 1) / 12)
    place = min(range(n // 2), key=lambda i: abs((n - 1) / 2 - i - rms))
    return ["A" if i in (place, n - 1 - place) else "B" for i in range(n)]


class Mim(Cell):
    """One cap_mim_m3_1: capm over a met3 bottom plate, the top plate taken up to met4."""

    kind = "mim"
    ports = ["TOP", "BOT"]

    def __init__(self, w, l, name=None, tech="sky130"):
        super().__init__(name, tech)
        self.w = check_side(self, "w", w)
        self.l = check_side(self, "l", l)

    def params(self) -> dict:
        return {"w": self.w / 1000, "l": self.l / 1000}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        s.add(Device("C1", "mim", {"c0": "TOP", "c1": "BOT"}, {"w": self.w / 1000, "l": self.l / 1000, "m": 1}))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        plate = miml.top_plate(d, 0, 0, self.w, self.l)
        bot = miml.bottom_plate(d, [kdb.Box(0, 0, self.w, self.l)])

        # Label TOP between the plate's edge and its first via
        d.label("met4_label", "TOP", plate.left + 30, miml.mid(plate.bottom, plate.top))
        d.label("met3_label", "BOT", *bot)
        return ly, d


class MimPair(Cell):
    """Two MiM capacitors of 2 and 2 * ratio units in one common-centroid row on a shared met3 plate."""

    kind = "cpair"
    ports = ["TA", "TB", "BOT"]

    def __init__(self, w, l, ratio, name=None, tech="sky130"):
        super().__init__(name, tech)
        self.w = check_side(self, "w", w)
        self.l = check_side(self, "l", l)
        self.ratio = check_count("ratio", ratio, 1, MAX_RATIO)

    def params(self) -> dict:
        return {"w": self.w / 1000, "l": self.l / 1000, "ratio": self.ratio}

    def units(self) -> list[tuple[str, str]]:
        """Return (device, unit name) of each unit, left to right."""
        count = {"A": 0, "B": 0}
        out = []
        for dev in unit_order(self.ratio):
            count[dev] += 1
            out.append((dev, f"C{dev}{count[dev]}"))
        return out

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        size = {"w": self.w / 1000, "l": self.l / 1000, "m": 1}
        for dev, unit in self.units():
            s.add(Device(unit, "mim", {"c0": "T" + dev, "c1": "BOT"}, dict(size)))
        return s

    def space(self) -> int:
        # Keep the capm grown by capm.3 apart by capm.2b, as if the met3 between them were absent
        r = self.tech.RULES
        return max(r["capm.2a"], r["capm.2b"] + 2 * r["capm.3"])

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        r = self.tech.RULES
        pitch = self.w + self.space()

        # Draw the units and the shared bottom plate
        capms, plates = [], {"A": [], "B": []}
        for i, (dev, _) in enumerate(self.units()):
            x = i * pitch
            plates[dev].append(miml.top_plate(d, x, 0, self.w, self.l))
            capms.append(kdb.Box(x, 0, x + self.w, self.l))
        bot = miml.bottom_plate(d, capms)

        # Join A's plates by a track above the row and B's by one below, so no wire crosses
        edge = r["capm.3"] + TRACK_GAP
        tracks = {"A": (self.l + edge, self.l + edge + TRACK), "B": (-edge - TRACK, -edge)}
        for dev, (y0, y1) in tracks.items():
            boxes = plates[dev]
            for p in boxes:
                if dev == "A":
                    d.rect("met4", p.left, p.top, p.right, y0)
                else:
                    d.rect("met4", p.left, y1, p.right, p.bottom)
            x0, x1 = boxes[0].left, boxes[-1].right
            d.rect("met4", x0, y0, x1, y1)
            d.label("met4_label", "T" + dev, miml.mid(x0, x1), miml.mid(y0, y1))

        d.label("met3_label", "BOT", *bot)
        return ly, d
