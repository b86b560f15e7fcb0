"""Mirror ratio bench tests."""

from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from conftest import bench_figures, kit_mos, no_figure, printed
from natep.sim.deck import read_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "prims" / "mirror.sp"
DEVICE = "sky130_fd_pr__nfet_01v8"
CORNERS = [("tt", 1.8, 27), ("ss", 1.8, 125), ("ff", 1.8, -40), ("ss", 1.6, -40), ("ff", 1.6, 125)]


def _mirror(output_m=8, reference="IN", output="OUT", extra="", corner="tt"):
    """A kit-device mirror with 2 reference fingers and `output_m` output fingers."""
    return (kit_mos(corner) +
            ".subckt mirror IN OUT S B\n"
            f"XR {reference} {reference} S B {DEVICE} w=2 l=1 m=2 mult=2\n"
            f"XO {output} {reference} S B {DEVICE} w=2 l=1 m={output_m} mult={output_m}\n"
            f"{extra}"
            ".ends mirror\n")


def _scaled(gain):
    """A behavioural mirror whose output carries exactly `gain` times the input."""
    return (".subckt mirror IN OUT S B\n"
            "Vsense IN reference 0\n"
            "Dreference reference S diode\n"
            ".model diode d is=1e-14\n"
            f"Fout OUT S Vsense {gain}\n"
            ".ends mirror\n")


def _run(tmp_path, cells_text):
    return bench_figures(tmp_path, DECK, cells_text)


def _no_figure(out, values, reason):
    no_figure(out, values, ("ratio_err_pct", "ratio_err_abs_pct"), reason)


def test_deck_prints_exactly_the_ratio_figures():
    bench = read_bench("mirror", DECK)
    print(f"figures: {bench.figures}")
    assert bench.figures == ("ratio_err_pct", "ratio_err_abs_pct")


def test_matched_kit_mirror_reads_no_error(tmp_path):
    out, values = _run(tmp_path, _mirror())
    assert out.returncode == 0, out.stdout[-2000:]
    assert abs(values["ratio_err_pct"]) < 1e-6


@pytest.mark.parametrize("output_m,expected", [(9, 12.5), (7, -12.5)])
def test_kit_mirror_with_a_finger_more_or_less(tmp_path, output_m, expected):
    out, values = _run(tmp_path, _mirror(output_m))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)
    assert values["ratio_err_abs_pct"] == pytest.approx(12.5, abs=1e-6)


@pytest.mark.parametrize("gain,expected", [(4.2, 5.0), (3.8, -5.0)])
def test_known_ratio_in_both_directions(tmp_path, gain, expected):
    out, values = _run(tmp_path, _scaled(gain))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)
    assert values["ratio_err_abs_pct"] == pytest.approx(abs(expected), abs=1e-6)


@pytest.mark.parametrize("gain,expected", [(4.0404, 1.01), (4.0396, 0.99), (3.9604, -0.99), (3.9596, -1.01)])
def test_error_near_the_limit_is_read(tmp_path, gain, expected):
    out, values = _run(tmp_path, _scaled(gain))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)
    assert (values["ratio_err_abs_pct"] > 1.0) == (abs(expected) > 1.0)


def test_output_is_held_at_the_reference_drain_voltage(tmp_path):
    # An output that carries 4 times the input only when its drain sits at the reference's
    cells = (".subckt mirror IN OUT S B\n"
             "Vsense IN reference 0\n"
             "Dreference reference S diode\n"
             ".model diode d is=1e-14\n"
             "Bout OUT S I = 4 * I(Vsense) * (1 + 10 * V(OUT,IN))\n"
             ".ends mirror\n")
    out, values = _run(tmp_path, cells)
    assert out.returncode == 0, out.stdout[-2000:]
    assert abs(values["ratio_err_pct"]) < 1e-6


@pytest.mark.parametrize("corner,vdd,temp", CORNERS)
def test_every_corner_and_crossing(tmp_path, corner, vdd, temp):
    # Override the harness's 1.8 V, because ngspice keeps the last .param of a name
    at = f".param vdd={vdd}\n.temp {temp}\n"
    out, values = _run(tmp_path, at + _mirror(9, corner=corner))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["ratio_err_pct"] == pytest.approx(12.5, abs=1e-6)


def test_open_output_gives_no_figure(tmp_path):
    out, values = _run(tmp_path, _mirror(output="open_drain"))
    _no_figure(out, values, "output carries less than twice the input")


def test_output_far_above_its_ratio_gives_no_figure(tmp_path):
    out, values = _run(tmp_path, _scaled(9))
    _no_figure(out, values, "more than eight times the input")


def test_open_input_gives_no_figure(tmp_path):
    out, values = _run(tmp_path, _mirror(reference="open_gate"))
    _no_figure(out, values, "no operating point")


def test_reference_above_the_supply_gives_no_figure(tmp_path):
    # A 1 Mohm reference needs 20 V to take the input current
    cells = (".subckt mirror IN OUT S B\n"
             "Vsense IN reference 0\n"
             "Rreference reference S 1meg\n"
             "Fout OUT S Vsense 4\n"
             ".ends mirror\n")
    out, values = _run(tmp_path, cells)
    _no_figure(out, values, "reference does not take the input current")


def test_reference_below_ground_gives_no_figure(tmp_path):
    cells = (".subckt mirror IN OUT S B\n"
             "Vreference IN S -0.5\n"
             "Fout OUT S Vreference 4\n"
             ".ends mirror\n")
    out, values = _run(tmp_path, cells)
    _no_figure(out, values, "reference is not above ground")


def test_no_operating_point_gives_no_figure(tmp_path):
    # A node with no DC solution: 1 mA into 1 kohm, and 2 mA drawn out whenever it is above 0.5 V
    trap = "Ifeed B trap 1m\nRtrap trap B 1k\nBtrap trap B I = V(trap,B) > 0.5 ? 2m : 0\n"
    out, values = _run(tmp_path, _mirror(extra=trap))
    _no_figure(out, values, "no operating point")


def test_missing_cell_gives_no_figure(tmp_path):
    out, values = _run(tmp_path, kit_mos("tt"))
    assert not values
    assert out.returncode != 0
    assert "unknown subckt" in out.stdout + out.stderr


# Hand estimate

def test_pelgrom_mirror_estimate_combines_both_devices(kit_pelgrom):
    done = kit_pelgrom
    assert done.returncode == 0
    line = re.search(r"(?m)^mirror: reference m 2 sigma\(Vt\) (\S+) mV, output m 8 sigma\(Vt\) (\S+) mV, gm/I (\S+) /V$",
                     done.stdout)
    assert line, done.stdout
    reference, output, gm_over_id = map(float, line.groups())
    # A quarter of the reference's area in each output finger, so the output's sigma is half
    assert output == pytest.approx(reference / 2, rel=1e-3)
    # Strong inversion at 20 uA for W/L 4, well under the weak-inversion 1/(n kT/q)
    assert 5 < gm_over_id < 15
    estimate = printed(done)["mirror_sigma_pct"]
    assert estimate == pytest.approx(gm_over_id * math.hypot(reference, output) / 10, rel=1e-3)
