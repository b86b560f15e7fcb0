"""Primitive cell base."""

from __future__ import annotations

import json
import os
from pathlib import Path

from natep import tech as techs
from natep.layout.draw import write_gds
from natep.netlist import plain


class ParamError(ValueError):
    """A parameter the cell cannot be drawn with, in a one-line message."""


def check_length(name: str, v_um: float, lo: float, hi: float, step_nm: int = 5) -> int:
    """Convert um to nm, refusing a value outside [lo, hi] um or off the step."""
    try:
        v = float(v_um)
    except (TypeError, ValueError):
        raise ParamError(f"{name} must be a number of um, not {v_um!r}") from None
    if not lo <= v <= hi:
        raise ParamError(f"{name} = {v:g} um is outside {lo:g} .. {hi:g} um")
    n = round(v * 1000)
    if abs(n - v * 1000) > 1e-6 or n % step_nm:
        raise ParamError(f"{name} = {v:g} um is not a multiple of {step_nm} nm")
    return n


def check_count(name: str, v, lo: int, hi: int) -> int:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or int(v) != v:
        raise ParamError(f"{name} must be a whole number, not {v!r}")
    v = int(v)
    if not lo <= v <= hi:
        raise ParamError(f"{name} = {v} is outside {lo} .. {hi}")
    return v


def check_name(name: str) -> str:
    if not name or not all(c.isalnum() or c == "_" for c in name) or not name[0].isalpha():
        raise ParamError(f"cell name {name!r} must start with a letter and hold only letters, digits and _")
    return name


class Cell:
    """One object that gives both the circuit and the layout of a cell."""

    kind = "cell"
    ports: list[str] = []

    def __init__(self, name: str | None, tech: str = "sky130"):
        try:
            self.tech = techs.get(tech)
        except techs.KitError as e:
            raise ParamError(str(e)) from None
        self.name = check_name(name or self.kind)

    # Given by each subclass
    def params(self) -> dict:
        raise NotImplementedError

    def circuit(self):
        raise NotImplementedError

    def layout(self):
        """Return (klayout.db.Layout, Drawer) of the top cell."""
        raise NotImplementedError

    def record(self, netlister: str = plain.NETLISTER, drawer=None) -> dict:
        d = drawer or self.layout()[1]
        b = d.bbox()
        um = self.tech.DBU_UM
        circuit = self.circuit()
        return {
            "kind": self.kind,
            "name": self.name,
            "kit": self.tech.NAME,
            "params": self.params(),
            "ports": list(self.ports),
            "bbox_um": [round(b.left * um, 3), round(b.bottom * um, 3), round(b.right * um, 3), round(b.top * um, 3)],
            "netlister": netlister,
            "bodies": self.bodies(d, circuit),
            "circuit": circuit.to_dict(),
        }

    def bodies(self, drawer, circuit=None) -> list[dict]:
        """Return each body net of the cell's ports with its tap kind and, where the layout gives one, its tie.

        A tie is a met1 box of the net (nm) on the side of the cell that it faces, where a ring
        drawn around the cell can strap to it.
        """
        ties = (getattr(drawer, "meta", None) or {}).get("ties", {})
        out = []
        for kind, net in body_nets(circuit or self.circuit()):
            entry = {"kind": kind, "net": net}
            if net in ties:
                box, side = ties[net]
                entry["tie"] = {"box": [box.left, box.bottom, box.right, box.top], "side": side}
            out.append(entry)
        return out

    def gds(self, path: str) -> None:
        ly, _ = self.layout()
        write_gds(ly, path)

    def spice(self, netlister=None) -> str:
        """Return the SPICE of the cell, from the plain netlister unless another is given."""
        if netlister is None:
            return plain.netlist(self.circuit(), self.tech)
        return netlister.netlist(self.circuit(), self.tech)

    def write(self, outdir: str, netlister=None) -> list[Path]:
        """Write NAME.gds, NAME.spice and NAME.json into outdir, made with its parents if absent.

        netlister is one of natep.netlist.choose(); the plain netlister when None.
        A folder that cannot be made or written raises OSError, and a failure leaves
        no file and none of the folders that this call made.
        """
        out = Path(outdir)
        check_folder(out)

        # Draw and netlist before writing
        ly, d = self.layout()
        label = plain.NETLISTER if netlister is None else netlister.label
        texts = {
            ".spice": self.spice(netlister),
            ".json": json.dumps(self.record(label, drawer=d), indent=1, sort_keys=True) + "\n",
        }

        # Make the folder, then write under temporary names and rename
        made = [f for f in (out, *out.parents) if not f.exists()]
        finals = [out / f"{self.name}{ext}" for ext in (".gds", ".spice", ".json")]
        temps = [f.with_name(f".{f.name}.tmp{os.getpid()}") for f in finals]
        try:
            out.mkdir(parents=True, exist_ok=True)
            write_gds(ly, str(temps[0]))
            for t, ext in zip(temps[1:], (".spice", ".json")):
                t.write_text(texts[ext])
            # Unlink the old outputs first, so that a crash among the renames leaves
            # files missing, never an old netlist beside a new GDS.
            for f in finals:
                f.unlink(missing_ok=True)
            for t, f in zip(temps, finals):
                os.replace(t, f)
        except BaseException:
            # Remove any temporary file left, then the folders made here
            for t in temps:
                t.unlink(missing_ok=True)
            remove_made(made)
            raise
        return finals


# Body terminal of each device kind and the tap kind that ties it; a MiM has none
BODY_OF = {"nfet": ("b", "p+"), "pfet": ("b", "n+"), "res": ("b", "p+"), "pnp": ("c", "p+")}


def body_nets(top) -> list[tuple[str, str]]:
    """Return (tap kind, port) for each port of top that is the body of a device anywhere below it."""
    found = set()

    def visit(s, nets: dict):
        for dev in s.devices:
            if dev.kind not in BODY_OF:
                continue
            terminal, tap = BODY_OF[dev.kind]
            net = nets.get(dev.terminals[terminal])
            if net is not None:
                found.add((tap, net))
        for inst in s.instances:
            visit(inst.subckt, {port: nets.get(outer) for port, outer in inst.conns.items()})

    visit(top, {p: p for p in top.ports})
    return sorted(found, key=lambda kn: (kn[0], top.ports.index(kn[1])))


def check_folder(out: Path) -> None:
    """Raise OSError where out, or the first of its parents that exists, is no writable folder."""
    base = next(f for f in (out, *out.absolute().parents) if f.exists())
    if not base.is_dir():
        raise OSError(f"{base} is a file, not a folder")
    if not os.access(base, os.W_OK | os.X_OK):
        raise OSError(f"{base} is not writable")


def remove_made(made: list[Path]) -> None:
    """Remove the folders of made, deepest first, that exist and hold nothing."""
    for f in made:
        if f.is_dir() and not any(f.iterdir()):
            f.rmdir()
