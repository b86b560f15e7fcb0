"""Circuit description."""

from __future__ import annotations

import json
from dataclasses import dataclass, field

MOS_TERMINALS = ("d", "g", "s", "b")

# Terminals of the passive and bipolar kinds, in the kit subcircuit's order
TERMINALS = {
    "nfet": MOS_TERMINALS,
    "pfet": MOS_TERMINALS,
    "res": ("r0", "r1", "b"),     # res_xhigh_po: two heads and the substrate under it
    "mim": ("c0", "c1"),          # cap_mim_m3_1: top plate (capm, met4) first, then met3
    "pnp": ("c", "b", "e"),       # pnp_05v5: collector (substrate), base (n-well), emitter
}

# Sizes each kind needs, um
SIZES = {"nfet": ("w", "l"), "pfet": ("w", "l"), "res": ("w", "l"), "mim": ("w", "l"), "pnp": ()}

# Drain and source areas (um^2) and perimeters (um)
JUNCTIONS = ("ad", "as", "pd", "ps")


@dataclass(frozen=True)
class Device:
    """A kit device, of a kind listed in the kit's MODELS, sized in um."""

    name: str
    kind: str
    terminals: dict[str, str]
    params: dict[str, float | int]

    def __post_init__(self):
        if self.kind not in TERMINALS:
            raise ValueError(f"{self.name}: unknown device kind '{self.kind}'")
        order = TERMINALS[self.kind]
        if set(self.terminals) != set(order):
            raise ValueError(f"{self.name}: {self.kind} terminals must be {order}")

        # Reorder the terminals as the kit does, because a JSON file sorts them.
        object.__setattr__(self, "terminals", {k: self.terminals[k] for k in order})
        for key in (*SIZES[self.kind], "m"):
            v = self.params.get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
                raise ValueError(f"{self.name}: {self.kind} needs a positive number for {key}, not {v!r}")
        if int(self.params["m"]) != self.params["m"] or self.params["m"] < 1:
            raise ValueError(f"{self.name}: m must be a whole number of at least 1")
        if self.kind == "mim" and self.params["m"] != 1:
            raise ValueError(f"{self.name}: a MiM capacitor is drawn once; repeat the device for more")
        for key in JUNCTIONS:
            v = self.params.get(key)
            if key in self.params and (isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0):
                raise ValueError(f"{self.name}: {key} must be a positive number, not {v!r}")

    def nets(self) -> list[str]:
        return list(self.terminals.values())


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    instances: list["Instance"] = field(default_factory=list)

    def add(self, item: "Device | Instance") -> "Device | Instance":
        names = {d.name for d in self.devices} | {i.name for i in self.instances}
        if item.name in names:
            raise ValueError(f"{self.name}: a second element named {item.name}")
        if isinstance(item, Device):
            self.devices.append(item)
        else:
            self.instances.append(item)
        return item

    def nets(self) -> set[str]:
        out = set(self.ports)
        for d in self.devices:
            out.update(d.nets())
        for i in self.instances:
            out.update(i.conns.values())
        return out

    def children(self) -> list["Subckt"]:
        """Return every Subckt below this one, once each, children first."""
        order: list[Subckt] = []
        seen: set[str] = set()

        def visit(s: Subckt):
            for inst in s.instances:
                c = inst.subckt
                if c.name in seen:
                    continue
                visit(c)
                seen.add(c.name)
                order.append(c)

        visit(self)
        return order

    def to_dict(self) -> dict:
        return {
            "top": self.name,
            "subckts": [_subckt_dict(s) for s in self.children() + [self]],
        }

    def to_json(self) -> str:
        return json.dumps(self.to_dict(), indent=1, sort_keys=True)


@dataclass(frozen=True)
class Instance:
    name: str
    subckt: Subckt
    conns: dict[str, str]

    def __post_init__(self):
        if set(self.conns) != set(self.subckt.ports):
            missing = set(self.subckt.ports) - set(self.conns)
            extra = set(self.conns) - set(self.subckt.ports)
            raise ValueError(
                f"{self.name}: connections of {self.subckt.name} differ from its ports"
                f" (missing {sorted(missing)}, unknown {sorted(extra)})"
            )


def _subckt_dict(s: Subckt) -> dict:
    return {
        "name": s.name,
        "ports": list(s.ports),
        "devices": [
            {"name": d.name, "kind": d.kind, "terminals": dict(d.terminals), "params": dict(d.params)}
            for d in s.devices
        ],
        "instances": [
            {"name": i.name, "subckt": i.subckt.name, "conns": dict(i.conns)} for i in s.instances
        ],
    }


def from_dict(data: dict) -> Subckt:
    """Rebuild a Subckt from to_dict output, raising ValueError on a garbled one."""
    try:
        built: dict[str, Subckt] = {}
        for sd in data["subckts"]:
            s = Subckt(sd["name"], list(sd["ports"]))
            for dd in sd["devices"]:
                s.add(Device(dd["name"], dd["kind"], dict(dd["terminals"]), dict(dd["params"])))
            for idd in sd["instances"]:
                s.add(Instance(idd["name"], built[idd["subckt"]], dict(idd["conns"])))
            built[s.name] = s
        return built[data["top"]]
    except (KeyError, TypeError) as e:
        raise ValueError(f"garbled circuit description: {e!r}") from None
