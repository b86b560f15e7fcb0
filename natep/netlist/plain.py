"""Plain SPICE netlister."""

from __future__ import annotations

from natep.circuit import Subckt
from natep import tech as techs


def _num(v: float | int) -> str:
    if isinstance(v, int) or float(v).is_integer():
        return str(int(v))
    return f"{float(v):.6g}"


def device_line(dev, tech) -> str:
    model = tech.model(dev.kind, dev.params)
    nets = " ".join(dev.terminals.values())
    p = dict(dev.params)
    m = int(p.pop("m"))

    # Give the sizes that the model takes: a resistor's width is in its model's name
    if dev.kind == "res":
        p.pop("w")
    words = [f"{k}={_num(p.pop(k))}" for k in ("w", "l") if k in p]
    words += [f"{k}={_num(v)}" for k, v in sorted(p.items())]
    if dev.kind == "mim":
        return f"X{dev.name} {nets} {model} " + " ".join(words)

    # Write mult equal to m, because the kit scales mismatch by 1/sqrt(l*w*mult)
    # (the pnp's mm_is and mm_bf by 1/sqrt(mult)), and mult=1 would draw one
    # mismatch value for all m copies
    words += [f"m={m}", f"mult={m}"]
    return f"X{dev.name} {nets} {model} " + " ".join(words)


def subckt_text(s: Subckt, tech) -> str:
    lines = [f".subckt {s.name} " + " ".join(s.ports)]
    for d in s.devices:
        lines.append(device_line(d, tech))
    for i in s.instances:
        nets = " ".join(i.conns[p] for p in i.subckt.ports)
        lines.append(f"X{i.name} {nets} {i.subckt.name}")
    lines.append(f".ends {s.name}")
    return "\n".join(lines)


def netlist(top: Subckt, tech=None, header: str | None = None) -> str:
    """Return the SPICE of top and every subcircuit below it, children first."""
    tech = tech or techs.get("sky130")
    head = header or f"* {top.name}: written by natep.netlist.plain"
    parts = [head]
    for s in top.children() + [top]:
        parts.append(subckt_text(s, tech))
    return "\n".join(parts) + "\n"


NETLISTER = "plain"
