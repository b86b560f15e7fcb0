"""Measured run times"""

from __future__ import annotations

# Wall seconds of a process that ran its bench once, at tt, 27 C, nominal, one ngspice thread,
# with other work on the machine (load about 3.5 of 8 cores). Measured with
#   natep sim noc --corners tt --jobs 1
# on commit cad6379 plus the uncommitted NOC work of the tree (natep/blocks/ and benches/noc/
# untracked, build/noc/noc.spice as make noc left it).
SECONDS_PER_RUN = {
    ("noc", "tran"): 10.9,
    ("noc", "disable"): 8.5,
}


# Leave the extracted netlist out, because its RC network makes a run many times longer
# (a tran run of the NOC took 207 s on a layout in progress against 13.5 s on the schematic, at tt).
def estimate(block: str, bench: str, netlist: str = "schematic") -> float | None:
    return SECONDS_PER_RUN.get((block, bench)) if netlist == "schematic" else None
