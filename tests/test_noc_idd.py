"""NOC supply current against a hand estimate"""

from __future__ import annotations

import re
import subprocess

import pytest

from conftest import ROOT, kit_mos
from natep import tech as techs
from natep.blocks import Noc

KIT = techs.get("sky130").kit_dir()
MODELS = KIT / "libs.ref" / "sky130_fd_pr" / "spice"
EPS_OX = 3.9 * 8.854e-12
FCLK = 20e6
VDD = 1.8
CLOAD = 1e-12

# The bench's CLKIN source, not VDD, charges the gates on CLKIN; ENS and EN stay put.
QUIET = {"CLKIN", "EN", "ENS", "VDD", "VSS"}


def kit_constant(kind: str, name: str) -> float:
    """Return the leading number of a model parameter of the kit's tt 1.8 V device, in SI units."""
    text = (MODELS / f"sky130_fd_pr__{kind}_01v8__tt.pm3.spice").read_text()
    m = re.search(rf"\b{name}\s*=\s*\{{?\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", text)
    assert m, f"{name} of {kind}_01v8 not found in the kit's tt model"
    return float(m.group(1))


def flat_devices(noc: Noc):
    """Yield (kind, gate, drain, w, l, m) of every transistor, with the top cell's net names."""
    def walk(sub, nets):
        for d in sub.devices:
            t = d.terminals
            yield d.kind, nets.get(t["g"], "~"), nets.get(t["d"], "~"), d.params["w"], d.params["l"], d.params["m"]
        for inst in sub.instances:
            inner = {port: nets.get(net, "~") for port, net in inst.conns.items()}
            yield from walk(inst.subckt, inner)

    top = noc.circuit()
    yield from walk(top, {n: n for n in top.nets()})


def hand_idd_ua(noc: Noc) -> tuple[float, float]:
    """Return f VDD C of the switched capacitance, uA, and the internal part of C, F."""
    cox = {k: EPS_OX / kit_constant(k, "toxe") for k in ("nfet", "pfet")}
    cgso = {k: kit_constant(k, "cgso") for k in ("nfet", "pfet")}
    cgdo = {k: kit_constant(k, "cgdo") for k in ("nfet", "pfet")}

    # Gate area and source overlap on the gate's node; the drain overlap twice on each
    # side where gate and drain swing in opposite senses (flop and stack nodes left out)
    node_c: dict[str, float] = {}
    for kind, gate, drain, w, l, m in flat_devices(noc):
        w_m, l_m = w * 1e-6 * m, l * 1e-6
        if gate not in QUIET and gate != "~":
            node_c[gate] = node_c.get(gate, 0.0) + cox[kind] * w_m * l_m + cgso[kind] * w_m
        for node in (gate, drain):
            if node not in QUIET and node != "~" and gate != "~" and drain != "~":
                node_c[node] = node_c.get(node, 0.0) + 2 * cgdo[kind] * w_m
    internal = sum(node_c.values())
    return FCLK * VDD * (internal + 2 * CLOAD) * 1e6, internal


def test_internal_nodes_counted():
    _, internal = hand_idd_ua(Noc())
    print(f"switched capacitance inside the block: {internal * 1e15:.1f} fF")
    # the two drivers' last stages alone carry some 100 fF each
    assert 150e-15 < internal < 600e-15


def test_idd_against_hand_estimate(tmp_path):
    noc = Noc()
    deck = (ROOT / "benches" / "noc" / "tran.sp").read_text().split("\n", 1)[1]
    (tmp_path / "t.sp").write_text(
        f"* tran at tt for the idd estimate\n{kit_mos('tt')}.option temp=27\n.param vdd={VDD}\n"
        + noc.spice() + deck)
    print("running the tran bench at tt 27 C")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                       env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    sim = float(re.search(r"(?m)^idd_avg = (\S+)$", r.stdout).group(1))
    hand, internal = hand_idd_ua(noc)
    print(f"idd_avg simulated {sim:.2f} uA, hand {hand:.2f} uA ({internal * 1e15:.0f} fF inside, 2 pF of loads)")
    assert hand == pytest.approx(sim, rel=0.20)

    # The loads alone take 72 uA, so compare the block's own part too
    loads = FCLK * VDD * 2 * CLOAD * 1e6
    print(f"inside the block: simulated {sim - loads:.2f} uA, hand {hand - loads:.2f} uA")
    assert hand - loads == pytest.approx(sim - loads, rel=0.25)
