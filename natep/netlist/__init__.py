"""Netlisters."""

from __future__ import annotations

import re

MODES = ("hdl21", "plain", "auto")


class NetlisterError(ValueError):
    """A netlister that cannot run or that failed, in a one-line message."""


class Plain:
    def __init__(self, label: str = "plain"):
        self.label = label

    def netlist(self, top, tech=None) -> str:
        from natep.netlist import plain

        return plain.netlist(top, tech)


class Hdl21:
    def __init__(self, label: str):
        self.label = label

    def netlist(self, top, tech=None) -> str:
        from natep.netlist import hdl21

        return hdl21.netlist(top, tech)


def choose(mode: str) -> Plain | Hdl21:
    """Return the netlister of mode hdl21, plain or auto.

    hdl21 raises NetlisterError when the Hdl21 venv cannot run. auto then takes the
    plain netlister and says why in its label.
    """
    if mode not in MODES:
        raise NetlisterError(f"unknown netlister {mode!r}; choose one of {', '.join(MODES)}")
    if mode == "plain":
        return Plain()

    # Probe the venv
    from natep.netlist import hdl21

    try:
        label = hdl21.versions()
        if not re.fullmatch(r"hdl21 \S+ / sky130-hdl21 \S+", label):
            raise NetlisterError(f"the Hdl21 venv gave versions as {label[:80]!r}")
    except NetlisterError as error:
        if mode == "hdl21":
            raise
        return Plain(f"plain (hdl21 unavailable: {error})")
    return Hdl21(label)
