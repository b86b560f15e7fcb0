"""D flop with clear, and the two-flop synchroniser."""

from __future__ import annotations

from natep.circuit import Instance, Subckt
from natep.prim import row
from natep.prim.cell import Cell, check_length
from natep.prim.nand import INPUT_NAMES, Nand

# The six NAND gates of the edge-triggered flop, each with its inputs in pin order
# (A at the bottom of the NMOS stack, the last input next to Y) and its output.
# n1 and n2 form the latch that sets Q, n3 and n4 the one that resets it, Q and QB
# the output latch. CLRB drives one gate of each latch, so a clear forces all three.
# The order of the list is the order of the gates in the row.
GATES = [
    ("G4", ("n3", "D", "CLRB"), "n4"),
    ("G6", ("CLRB", "Q", "n3"), "QB"),
    ("G5", ("QB", "n2"), "Q"),
    ("G3", ("n4", "n2", "CLK"), "n3"),
    ("G2", ("CLRB", "n1", "CLK"), "n2"),
    ("G1", ("n4", "n2"), "n1"),
]

# Unit sizes: the NAND2 is nand2_1 and the NAND3 nand3_1
UNIT_WN = 0.84
UNIT_WP = 0.84


class Flop(Cell):
    """Positive-edge D flop with an active-low clear, made of NAND2 and NAND3 gates."""

    kind = "flop"
    ports = ["D", "CLK", "CLRB", "Q", "VDD", "VSS"]

    def __init__(self, wn=UNIT_WN, wp=UNIT_WP, l=0.15, name=None, tech="sky130"):
        super().__init__(name, tech)
        t = self.tech
        # The NAND3 stack is 1.5 times wider than wn, which must stay on the 5 nm grid.
        self.wn = check_length("wn", wn, t.MOS_W_MIN, t.MOS_W_MAX / 1.5, step_nm=10)
        self.wp = check_length("wp", wp, t.MOS_W_MIN, t.MOS_W_MAX)
        self.l = check_length("l", l, t.MOS_L_MIN, t.MOS_L_MAX, step_nm=10)

    def params(self) -> dict:
        return {"wn": self.wn / 1000, "wp": self.wp / 1000, "l": self.l / 1000}

    def gate(self, inputs: int) -> Nand:
        """Return the NAND of the row with the given input count."""
        wn = self.wn * 3 // 2 if inputs == 3 else self.wn
        return Nand(inputs=inputs, wn=wn / 1000, wp=self.wp / 1000, l=self.l / 1000,
                    name=f"{self.name}_nand{inputs}", tech=self.tech.NAME)

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        subs = {k: self.gate(k).circuit() for k in (2, 3)}
        for g, ins, out in GATES:
            conns = dict(zip(INPUT_NAMES, ins))
            conns.update(Y=out, VDD="VDD", VSS="VSS")
            s.add(Instance(g, subs[len(ins)], conns))
        return s

    def layout(self, labels: bool = True):
        return row.draw_flop(self, GATES, labels)


class Sync2(Cell):
    """Two flops with a shared clear: ENS rises on the second CLK edge after EN rises."""

    kind = "sync2"
    ports = ["EN", "CLK", "ENS", "VDD", "VSS"]

    def __init__(self, wn=UNIT_WN, wp=UNIT_WP, l=0.15, name=None, tech="sky130"):
        super().__init__(name, tech)
        self.flop = Flop(wn=wn, wp=wp, l=l, name=f"{self.name}_flop", tech=tech)
        self.wn, self.wp, self.l = self.flop.wn, self.flop.wp, self.flop.l

    def params(self) -> dict:
        return self.flop.params()

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        f = self.flop.circuit()
        # Tie the first D high: EN clears both flops, so the first one needs no data.
        s.add(Instance("F1", f, {"D": "VDD", "CLK": "CLK", "CLRB": "EN", "Q": "meta", "VDD": "VDD", "VSS": "VSS"}))
        s.add(Instance("F2", f, {"D": "meta", "CLK": "CLK", "CLRB": "EN", "Q": "ENS", "VDD": "VDD", "VSS": "VSS"}))
        return s

    def layout(self, labels: bool = True):
        return row.draw_sync2(self, labels)
