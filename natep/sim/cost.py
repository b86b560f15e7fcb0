"""Measured run times"""

from __future__ import annotations

# Wall seconds of a process that ran its bench once, at tt, 27 C, nominal, one ngspice thread,
# with other work on the machine. The schematic runs took about 3.5 of 8 cores' load beside
# them, measured with
#   natep sim noc --corners tt --jobs 1
# on commit cad6379 plus the uncommitted NOC work of the tree. The extracted runs took a
# signoff run of the NOC beside them, measured with
#   natep sim noc --corners tt --temps 27 --extracted --jobs 1
# on commit 60674f5 with build/extracted/noc.spice from signoff extract.
SECONDS_PER_RUN = {
    ("noc", "tran", "schematic"): 10.9,
    ("noc", "disable", "schematic"): 8.5,
    ("noc", "tran", "extracted"): 22.3,
    ("noc", "disable", "extracted"): 12.2,
}


def estimate(block: str, bench: str, netlist: str = "schematic") -> float | None:
    """Return the measured seconds of one run of a bench on a netlist kind, or None where none was measured."""
    return SECONDS_PER_RUN.get((block, bench, netlist))


def minutes(seconds: float | None) -> str:
    """Return core-minutes as printed, or 'unknown' for an estimate that lacks a measured time."""
    return "unknown" if seconds is None else f"{seconds / 60:.1f}"
