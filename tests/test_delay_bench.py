"""Delay bench tests."""

from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import run_bench_on_stand_ins

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "prims"))
import make_delay  # noqa: E402

DECK = ROOT / "benches" / "prims" / "delay.sp"


def test_committed_deck_is_generated():
    print("comparing benches/prims/delay.sp with make_delay.deck()")
    assert DECK.read_text() == make_delay.deck()


def test_committed_step_deck_is_generated():
    print("comparing benches/prims/delay_step.sp with make_delay.step_deck()")
    assert (ROOT / "benches" / "prims" / "delay_step.sp").read_text() == make_delay.step_deck()


def test_benched_cells_are_signed_off():
    cfg = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    assert set(make_delay.CELLS) <= set(cfg["library"]["cells"])


def test_every_stage_has_a_fanout_of_four():
    deck = DECK.read_text()
    for cell in make_delay.CELLS:
        instances = re.findall(rf"(?m)^X\S+ (\S+) (\S+) vdd 0 {cell}$", deck)
        inputs = [node for node, _ in instances]
        print(f"{cell}: {len(instances)} instances")
        assert inputs.count(f"a_{cell}") == 4
        assert inputs.count(f"y_{cell}") == 4
        for k in range(1, 5):
            assert inputs.count(f"fan_{cell}_{k}") == 4


def _stand_in(name, rise, fall):
    """An inverter whose output rises `rise` s and falls `fall` s after its input crosses mid-supply."""
    # The later of two delayed copies rises last and falls first, the earlier one the reverse
    pick = "min" if rise > fall else "max"
    return (f".subckt {name} A Y VDD VSS\n"
            f"BX x VSS V = V(VDD,VSS) - V(A,VSS)\n"
            f"TR x VSS xr VSS Z0=50 TD={rise}\n"
            f"RR xr VSS 50\n"
            f"TF x VSS xf VSS Z0=50 TD={fall}\n"
            f"RF xf VSS 50\n"
            f"BY Y VSS V = {pick}(V(xr,VSS), V(xf,VSS))\n"
            f".ends {name}\n")


def _stuck(name, level):
    """An inverter whose output never leaves `level` V."""
    return f".subckt {name} A Y VDD VSS\nBY Y VSS V = {level} + 0 * V(A,VSS)\n.ends {name}\n"


def _run(tmp_path, cells_text):
    out = run_bench_on_stand_ins(tmp_path, DECK, cells_text, timeout=300)
    values = dict(re.findall(r"(?m)^(tpd_\w+_ns) = (\S+)", out.stdout))
    return out, values


@pytest.mark.parametrize("rise_first", [True, False])
def test_mean_of_both_edges(tmp_path, rise_first):
    delays = {"inv_1": (70e-12, 130e-12), "inv_delay": (2.3e-9, 1.1e-9)}
    if not rise_first:
        delays = {cell: (fall, rise) for cell, (rise, fall) in delays.items()}
    text = "".join(_stand_in(cell, *pair) for cell, pair in delays.items())
    out, values = _run(tmp_path, text)
    assert out.returncode == 0, out.stdout[-2000:]
    assert sorted(values) == ["tpd_inv_1_ns", "tpd_inv_delay_ns"]
    assert float(values["tpd_inv_1_ns"]) == pytest.approx(0.100, abs=1e-4)
    assert float(values["tpd_inv_delay_ns"]) == pytest.approx(1.700, abs=1e-4)


def test_missing_cell_gives_no_figure(tmp_path):
    out, values = _run(tmp_path, _stand_in("inv_1", 70e-12, 130e-12))
    assert not values
    assert out.returncode != 0
    assert "unknown subckt" in out.stdout + out.stderr


@pytest.mark.parametrize("stuck", ["inv_1", "inv_delay"])
@pytest.mark.parametrize("level", [0.0, 1.8])
def test_failed_measure_gives_no_figure(tmp_path, stuck, level):
    text = "".join(_stuck(cell, level) if cell == stuck else _stand_in(cell, 70e-12, 130e-12) for cell in make_delay.CELLS)
    out, values = _run(tmp_path, text)
    assert not values, out.stdout[-2000:]
    assert out.returncode != 0
    assert f"no delay of {stuck}" in out.stdout
