"""NAND2 and NAND3"""

from __future__ import annotations

from natep.circuit import Device, Subckt
from natep.layout import mos as mosl
from natep.prim import cmos
from natep.prim.cell import Cell, ParamError, check_length

INPUT_NAMES = "ABC"

# Unit cells (nand2_1, nand3_1). The stack of three is 1.5 times wider, so its pull-down
# matches that of the stack of two.
UNIT_WN = {2: 0.84, 3: 1.26}
UNIT_WP = 0.84


class Nand(Cell):
    kind = "nand"

    def __init__(self, inputs=2, wn=None, wp=UNIT_WP, l=0.15, name=None, tech="sky130"):
        if isinstance(inputs, bool) or inputs not in (2, 3):
            raise ParamError(f"a NAND has 2 or 3 inputs, not {inputs!r}")
        self.inputs = int(inputs)
        self.kind = f"nand{self.inputs}"
        super().__init__(name, tech)
        t = self.tech
        self.wn = check_length("wn", UNIT_WN[self.inputs] if wn is None else wn, t.MOS_W_MIN, t.MOS_W_MAX)
        self.wp = check_length("wp", wp, t.MOS_W_MIN, t.MOS_W_MAX)
        self.l = check_length("l", l, t.MOS_L_MIN, t.MOS_L_MAX, step_nm=10)
        self.ports = list(INPUT_NAMES[: self.inputs]) + ["Y", "VDD", "VSS"]

    def params(self) -> dict:
        return {"inputs": self.inputs, "wn": self.wn / 1000, "wp": self.wp / 1000, "l": self.l / 1000}

    def circuit(self) -> Subckt:
        s = Subckt(self.name, list(self.ports))
        k = self.inputs
        ins = INPUT_NAMES[:k]

        # Stack the NMOS from VSS up: the last input drives the device next to Y, which
        # switches first because the charge of the stack below it is already gone, so it
        # is the fast input for a late signal.
        chain = ["VSS"] + [f"n{i + 1}" for i in range(k - 1)] + ["Y"]
        for i, a in enumerate(ins):
            s.add(Device(f"MN{a}", "nfet", {"d": chain[i + 1], "g": a, "s": chain[i], "b": "VSS"},
                         {"w": self.wn / 1000, "l": self.l / 1000, "m": 1,
                          **mosl.junctions(self.wn, k, [(i + 1, i)])}))

        # PMOS in parallel, finger i between strips i and i + 1, with Y on the odd strips
        for i, a in enumerate(ins):
            drain, source = (i + 1, i) if i % 2 == 0 else (i, i + 1)
            s.add(Device(f"MP{a}", "pfet", {"d": "Y", "g": a, "s": "VDD", "b": "VDD"},
                         {"w": self.wp / 1000, "l": self.l / 1000, "m": 1,
                          **mosl.junctions(self.wp, k, [(drain, source)])}))
        return s

    def layout(self, t1_min: int = 0, labels: bool = True):
        """Draw the cell; t1_min raises its input tracks and PMOS row to line it up with a taller cell."""
        k = self.inputs
        spec = cmos.GateSpec(
            name=self.name, wn=self.wn, wp=self.wp, l=self.l, nf=k,
            n_nets=["VSS"] + [None] * (k - 1) + ["Y"],
            p_nets=["VDD" if i % 2 == 0 else "Y" for i in range(k + 1)],
            inputs=list(INPUT_NAMES[:k]), t1_min=t1_min, labels=labels,
        )
        return cmos.draw(spec, self.tech)
