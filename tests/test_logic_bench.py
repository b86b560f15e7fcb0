"""Logic-level bench."""

from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import run_bench_on_stand_ins

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "prims"))
import make_logic  # noqa: E402

DECK = ROOT / "benches" / "prims" / "logic.sp"


def test_committed_deck_is_generated():
    assert DECK.read_text() == make_logic.deck()


def test_every_logic_cell_of_prims_is_benched():
    cfg = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    logic = [c for c in cfg["library"]["cells"] if re.match(r"(inv|nand\d)_", c)]
    assert logic, "no inverter or NAND cell listed in signoff/prims.toml"
    assert sorted(logic) == sorted(make_logic.CELLS)
    for c, k in make_logic.CELLS.items():
        assert k == (1 if c.startswith("inv") else int(c[4]))


def _stand_in(name, k, low_err, high_err):
    """Return a behavioural cell, low_err above VSS when low and high_err below VDD when high."""
    ins = "ABC"[:k] if k > 1 else "A"
    allhigh = " && ".join(f"V({p},VSS) > 0.9" for p in ins)
    return (f".subckt {name} {' '.join(ins)} Y VDD VSS\n"
            f"BY Y VSS V = ({allhigh}) ? {low_err} : V(VDD,VSS) - {high_err}\n"
            f".ends {name}\n")


def _run(tmp_path, cells_text):
    """Run the bench in ngspice on the given cells and return the worst levels printed."""
    out = run_bench_on_stand_ins(tmp_path, DECK, cells_text, timeout=120)
    vals = re.findall(r"^worst_level_mv = (\S+)", out.stdout, re.M)
    return out, vals


@pytest.mark.parametrize("big_first", [True, False])
def test_worst_picked_in_both_orders(tmp_path, big_first):
    names = list(make_logic.CELLS)
    big = names[0] if big_first else names[-1]
    text = ""
    for c, k in make_logic.CELLS.items():
        # Set the big cell 7 mV off when low and the rest 1 mV off when high
        text += _stand_in(c, k, 0.007 if c == big else 0.0, 0.001)
    out, vals = _run(tmp_path, text)
    assert len(vals) == 1, out.stdout[-2000:]
    assert float(vals[0]) == pytest.approx(7.0, abs=1e-6)


def test_high_side_error_counted(tmp_path):
    text = "".join(_stand_in(c, k, 0.0, 0.0112 if c == "nand2_1" else 0.0) for c, k in make_logic.CELLS.items())
    out, vals = _run(tmp_path, text)
    assert float(vals[0]) == pytest.approx(11.2, abs=1e-6)


def test_missing_cell_gives_no_figure(tmp_path):
    text = "".join(_stand_in(c, k, 0.0, 0.0) for c, k in make_logic.CELLS.items() if c != "inv_8")
    out, vals = _run(tmp_path, text)
    assert not vals
    assert out.returncode != 0
    assert "unknown subckt" in out.stdout + out.stderr
