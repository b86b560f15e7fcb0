"""Guard ring around a built cell."""

from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

from natep.circuit import Instance, Subckt, from_dict
from natep.layout.draw import copy_cell, new_layout
from natep.layout.ring import IMPLANT_OVER, KINDS, LI_W, MET1_W, TAP_W, WELL_OVER, draw_ring
from natep.prim.cell import Cell, ParamError

# Net of a ring around a cell with no body of its kind
DEFAULT_NET = {"p+": "VSS", "n+": "VDD"}

SIDES = ("bottom", "top", "left", "right")
KEYS = ("name", "ports", "bbox_um", "bodies", "circuit")


def clearance(kind: str, tech) -> int:
    """Return the space from a cell's box to the inner edge of a ring's tap, nm, whatever the cell holds."""
    rules = tech.RULES
    needs = [
        rules["difftap.3"],                         # tap to diffusion
        rules["poly.5"],                            # tap to poly
        IMPLANT_OVER + rules["nsd.2"],              # ring implant to the cell's; psd.2 is the same
        rules["li.3"] - (TAP_W - LI_W) // 2,        # the li band starts inside the tap
        rules["m1.2"] - (TAP_W - MET1_W) // 2,
    ]
    if kind == "p+":
        needs.append(rules["difftap.11"])           # p-tap to the cell's nwell
    else:
        needs.append(WELL_OVER + rules["nwell.2a"])  # ring well to the cell's nwell
        needs.append(WELL_OVER + rules["difftap.9"])  # ring well to the cell's n-diffusion
    return -(-max(needs) // tech.GRID) * tech.GRID


def _is_box(value) -> bool:
    return (isinstance(value, list) and len(value) == 4
            and all(isinstance(v, int) and not isinstance(v, bool) for v in value)
            and value[0] < value[2] and value[1] < value[3])


def _a(kind: str) -> str:
    return f"an {kind}" if kind == "n+" else f"a {kind}"


def _names(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


class Ringed(Cell):
    """A built cell inside a closed tap ring that ties its body net of the ring's kind."""

    kind = "ring"

    def __init__(self, around, kind="p+", name=None, net=None, tech="sky130"):
        self.around = Path(str(around))
        if kind not in KINDS:
            raise ParamError(f"a ring is p+ or n+, not {kind!r}")
        self.ring_kind = kind
        data = self._read_json()
        self.inner_name = data["name"]
        super().__init__(name or f"{self.inner_name}_gr", tech)
        if data.get("kit", self.tech.NAME) != self.tech.NAME:
            raise ParamError(f"{self.around}: the cell is drawn for kit {data['kit']}, not {self.tech.NAME}")
        self.source = self._read_gds(data)
        self._check_names()
        self._choose_net(data["bodies"], net)
        self._plan()

    # Enclosed cell

    def _fault(self, text: str) -> ParamError:
        return ParamError(f"{self.around}: {text}")

    def _read_json(self) -> dict:
        """Read the one NAME.json of the folder, refusing a missing or garbled one."""
        if not self.around.exists():
            raise self._fault("no such folder")
        if not self.around.is_dir():
            raise self._fault("is a file, not a folder")
        found = sorted(f for f in self.around.glob("*.json") if not f.name.startswith("."))
        if not found:
            raise self._fault("holds no cell (.json)")
        if len(found) > 1:
            raise self._fault(f"holds {len(found)} cells ({', '.join(f.name for f in found)}), not one")
        path = found[0]
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
            raise self._fault(f"{path.name} is not readable JSON ({' '.join(str(e).split())})") from None
        if not isinstance(data, dict):
            raise self._fault(f"{path.name} holds no JSON object")
        missing = [k for k in KEYS if k not in data]
        if missing:
            raise self._fault(f"{path.name} has no {_names(missing)}")

        # Name, ports and box
        if data["name"] != path.stem:
            raise self._fault(f"{path.name} describes a cell named {data['name']!r}")
        ports = data["ports"]
        if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and p for p in ports) \
                or len(set(ports)) != len(ports):
            raise self._fault(f"{path.name}: ports must be a list of distinct names")
        bbox = data["bbox_um"]
        if not isinstance(bbox, list) or len(bbox) != 4 \
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in bbox):
            raise self._fault(f"{path.name}: bbox_um must be four numbers")

        # Circuit
        try:
            self.inner = from_dict(data["circuit"])
        except (ValueError, KeyError, TypeError, AttributeError) as e:
            raise self._fault(f"{path.name}: garbled circuit ({' '.join(str(e).split())})") from None
        if self.inner.name != data["name"] or self.inner.ports != ports:
            raise self._fault(f"{path.name}: the circuit's name or ports differ from the cell's")

        # Bodies
        bodies = data["bodies"]
        if not isinstance(bodies, list):
            raise self._fault(f"{path.name}: bodies must be a list")
        for body in bodies:
            if not isinstance(body, dict) or body.get("kind") not in KINDS or body.get("net") not in ports:
                raise self._fault(f"{path.name}: a body needs a kind (p+ or n+) and a net among the ports")
            tie = body.get("tie")
            if tie is not None and (not isinstance(tie, dict) or not _is_box(tie.get("box"))
                                    or tie.get("side") not in SIDES):
                raise self._fault(f"{path.name}: the tie of body {body['net']} needs a box [x0, y0, x1, y1] "
                                  f"in nm and a side ({', '.join(SIDES)})")
        self.inner_ports = list(ports)
        return data

    def _read_gds(self, data: dict) -> kdb.Layout:
        """Read NAME.gds and check it against the JSON."""
        name = data["name"]
        path = self.around / f"{name}.gds"
        if not path.is_file():
            raise self._fault(f"holds {name}.json but no {name}.gds")
        ly = kdb.Layout()
        try:
            ly.read(str(path))
        except RuntimeError as e:
            raise self._fault(f"{path.name} is not a readable GDS ({str(e).splitlines()[0]})") from None
        tops = ly.top_cells()
        if len(tops) != 1 or tops[0].name != name:
            names = ", ".join(c.name for c in tops) or "none"
            raise self._fault(f"{path.name}: the top cell must be {name} alone, not {names}")
        if abs(ly.dbu - self.tech.DBU_UM) > 1e-12:
            raise self._fault(f"{path.name}: database unit {ly.dbu:g} um, not {self.tech.DBU_UM:g}")
        box = tops[0].bbox()
        if [round(v * 1000) for v in data["bbox_um"]] != [box.left, box.bottom, box.right, box.top]:
            raise self._fault(f"{path.name} and {name}.json give different boxes for the cell")
        self.inner_box = box
        return ly

    def _check_names(self) -> None:
        taken = {c.name for c in self.source.each_cell()} | {s.name for s in self.inner.children() + [self.inner]}
        if self.name in taken:
            raise ParamError(f"cell name {self.name} is already taken by a cell inside {self.around}")

    def _choose_net(self, bodies: list, net) -> None:
        """Pick the net of the ring and the tie it straps to, or refuse a ring that cannot be tied."""
        kind = self.ring_kind
        of_kind = [b for b in bodies if b["kind"] == kind]
        nets = list(dict.fromkeys(b["net"] for b in of_kind))
        nets.sort(key=self.inner_ports.index)
        if net is not None and (not isinstance(net, str) or not net or not net[0].isalpha()
                                or not all(c.isalnum() or c == "_" for c in net)):
            raise ParamError(f"net {net!r} must start with a letter and hold only letters, digits and _")

        # Two or more body nets of the kind
        if len(nets) > 1:
            raise ParamError(f"{_a(kind)} ring around {self.inner_name} would join its ports {_names(nets)}")

        # One: tie to it with a strap, no new port
        if nets:
            if net is not None and net != nets[0]:
                raise ParamError(f"{_a(kind)} ring around {self.inner_name} ties its {kind} body {nets[0]}, "
                                 f"not {net}")
            ties = [b["tie"] for b in of_kind if "tie" in b]
            if not ties:
                raise ParamError(f"the {kind} body {nets[0]} of {self.inner_name} has no tie for a ring to strap to")
            self.net = nets[0]
            self.tie = (kdb.Box(*ties[0]["box"]), ties[0]["side"])
            self.ports = list(self.inner_ports)
            return

        # None: a port of its own
        self.net = net or DEFAULT_NET[kind]
        if self.net in self.inner_ports:
            raise ParamError(f"{_a(kind)} ring around {self.inner_name} would add a port {self.net}, "
                             f"which {self.inner_name} already has")
        self.tie = None
        self.ports = self.inner_ports + [self.net]

    # Geometry

    def _plan(self) -> None:
        """Place the ring and its strap, refusing a strap that would touch met1 of another net."""
        grid = self.tech.GRID
        gap = clearance(self.ring_kind, self.tech)
        b = self.inner_box
        self.ring_box = kdb.Box((b.left - gap) // grid * grid, (b.bottom - gap) // grid * grid,
                                -(-(b.right + gap) // grid) * grid, -(-(b.top + gap) // grid) * grid)
        centre = self.ring_box.enlarged(TAP_W // 2)
        self.met1_inner = centre.enlarged(-(MET1_W // 2))
        self.met1_outer = centre.enlarged(MET1_W // 2)
        self.strap = None
        if self.tie is None:
            return

        # Cell met1, split into the tie's own polygons and the others
        tie, side = self.tie
        top = self.source.top_cell()
        index = self.source.find_layer(*self.tech.LAYERS["met1"])
        met1 = kdb.Region(top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()
        if not tie.inside(b):
            raise self._fault(f"the tie of {self.net} at {_box_um(tie)} lies outside the cell")
        if not (kdb.Region(tie) - met1).is_empty():
            raise self._fault(f"the tie of {self.net} at {_box_um(tie)} is not all met1")
        others = met1.not_interacting(kdb.Region(tie))

        # Free stretch of the tie's edge, clear of other nets by m1.2
        space = self.tech.RULES["m1.2"]
        corridor = _corridor(tie, side, self.met1_inner)
        along = 0 if side in ("bottom", "top") else 1
        lo, hi = (tie.left, tie.right) if along == 0 else (tie.bottom, tie.top)
        blocked = []
        for polygon in (others.sized(space) & kdb.Region(corridor)).each():
            box = polygon.bbox()
            blocked.append((box.left, box.right) if along == 0 else (box.bottom, box.top))
        blocked.sort()
        free, start = [], lo
        for a, z in blocked:
            if a > start:
                free.append((start, min(a, hi)))
            start = max(start, z)
        if start < hi:
            free.append((start, hi))
        free = [(a + (-a) % grid, z - z % grid) for a, z in free]
        free = [(a, z) for a, z in free if z - a >= self.tech.RULES["m1.1"]]
        if not free:
            raise ParamError(f"no met1 path from the {self.ring_kind} ring to the tie of {self.net} on the "
                             f"{side} of {self.inner_name} clears the cell's other met1")
        a, z = max(free, key=lambda s: (s[1] - s[0], -s[0]))
        strap = _corridor(tie, side, self.met1_inner, (a, z), through=True)

        # Check the strap: no other net touched, and no new met1 space or width error
        if not others.interacting(kdb.Region(strap)).is_empty():
            raise ParamError(f"the strap to {self.net} would touch another net's met1")
        ring_met1 = kdb.Region(self.met1_outer) - kdb.Region(self.met1_inner)
        before = met1 + ring_met1
        after = (before + kdb.Region(strap)).merged()
        for check, value in (("space_check", space), ("width_check", self.tech.RULES["m1.1"])):
            old = getattr(before.merged(), check)(value).polygons()
            new = getattr(after, check)(value).polygons()
            if not (new - old).is_empty():
                raise ParamError(f"the strap to {self.net} at {_box_um(strap)} breaks the met1 "
                                 f"{'spacing' if check == 'space_check' else 'width'} rule")
        self.strap = strap

    # Cell views

    def params(self) -> dict:
        return {"around": str(self.around), "kind": self.ring_kind, "net": self.net}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        s.add(Instance("core", self.inner, {p: p for p in self.inner.ports}))
        return s

    def layout(self):
        ly, d = new_layout(self.name, self.tech)
        inner = copy_cell(ly, self.source, self.inner_name)
        d.cell.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))

        # Move the port labels up to the top cell
        for name in dict.fromkeys(self.tech.LABEL_OF.values()):
            index = ly.find_layer(*self.tech.LAYERS[name])
            if index is None:
                continue
            texts = [s for s in inner.shapes(index).each() if s.is_text()]
            for shape in texts:
                d.cell.shapes(d.layer(name)).insert(shape.text)
            for shape in texts:
                inner.shapes(index).erase(shape)

        # Ring and strap, and a label where the ring adds a port, because a tied port has its label already
        ring = draw_ring(d, self.ring_box, self.ring_kind, self.net)
        if self.strap is not None:
            d.rect("met1", self.strap.left, self.strap.bottom, self.strap.right, self.strap.top)
        if self.net not in self.inner.ports:
            x = (ring.outer.left + ring.outer.right) // 2 // 5 * 5
            d.label(self.tech.LABEL_OF["met1"], self.net, x, ring.side_y("bottom") // 5 * 5)

        # Offer the ring's bottom side as the tie of a ring drawn around this one
        bottom = kdb.Box(self.met1_outer.left, self.met1_outer.bottom, self.met1_outer.right, self.met1_inner.bottom)
        d.meta = {"ties": {self.net: (bottom, "bottom")}}
        return ly, d

    def bodies(self, drawer, circuit=None) -> list[dict]:
        """Return the bodies below the ring, with the ring itself as the only tie."""
        out = super().bodies(drawer, circuit)
        if not any(b["kind"] == self.ring_kind and b["net"] == self.net for b in out):
            box, side = drawer.meta["ties"][self.net]
            out.append({"kind": self.ring_kind, "net": self.net,
                        "tie": {"box": [box.left, box.bottom, box.right, box.top], "side": side}})
        return sorted(out, key=lambda b: (b["kind"], self.ports.index(b["net"])))


def _corridor(tie: kdb.Box, side: str, ring: kdb.Box, span=None, through: bool = False) -> kdb.Box:
    """Return the box from the ring's inner met1 edge to the tie, across span (the tie's own by default).

    With through, the box runs on over the tie to its far edge.
    """
    if side in ("bottom", "top"):
        a, z = span or (tie.left, tie.right)
        if side == "bottom":
            return kdb.Box(a, ring.bottom, z, tie.top if through else tie.bottom)
        return kdb.Box(a, tie.bottom if through else tie.top, z, ring.top)
    a, z = span or (tie.bottom, tie.top)
    if side == "left":
        return kdb.Box(ring.left, a, tie.right if through else tie.left, z)
    return kdb.Box(tie.left if through else tie.right, a, ring.right, z)


def _box_um(box: kdb.Box) -> str:
    return f"({box.left / 1000:g}, {box.bottom / 1000:g})-({box.right / 1000:g}, {box.top / 1000:g}) um"
