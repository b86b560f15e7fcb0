"""Pair offset bench tests."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import bench_figures, kit_mos, no_figure, printed, run_bench_on_stand_ins
from natep.sim.deck import read_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "prims" / "pair.sp"
PELGROM = ROOT / "benches" / "prims" / "pelgrom.py"
DEVICE = "sky130_fd_pr__nfet_01v8"
CORNERS = [("tt", 1.8, 27), ("ss", 1.8, 125), ("ff", 1.8, -40), ("ss", 1.6, -40), ("ff", 1.6, 125)]


def _pair(width_a=4.0, width_b=4.0, offset=0.0, drain_a="DA", drain_b="DB", extra="", corner="tt"):
    """A kit-device pair whose device A sees its gate `offset` V low, so that vos reads +offset."""
    return (kit_mos(corner) +
            ".subckt pair DA DB GA GB S B\n"
            f"Voffset GA gate_a {offset!r}\n"
            f"XA {drain_a} gate_a S B {DEVICE} w={width_a} l=0.5 m=4 mult=4\n"
            f"XB {drain_b} GB S B {DEVICE} w={width_b} l=0.5 m=4 mult=4\n"
            f"XD S S S B {DEVICE} w=4 l=0.5 m=2 mult=2\n"
            f"{extra}"
            ".ends pair\n")


def _at(vdd, temp):
    # Override the harness's 1.8 V, because ngspice keeps the last .param of a name
    return f".param vdd={vdd}\n.temp {temp}\n"


def _run(tmp_path, cells_text, deck=DECK):
    return bench_figures(tmp_path, deck, cells_text)


def _no_figure(out, values, reason):
    no_figure(out, values, ("vos_uv", "vos_abs_uv"), reason)


def test_deck_prints_exactly_the_offset_figures():
    bench = read_bench("pair", DECK)
    print(f"figures: {bench.figures}")
    assert bench.figures == ("vos_uv", "vos_abs_uv")


def test_equal_devices_read_no_offset(tmp_path):
    out, values = _run(tmp_path, _pair())
    assert out.returncode == 0, out.stdout[-2000:]
    assert abs(values["vos_uv"]) < 1
    assert values["vos_abs_uv"] == pytest.approx(abs(values["vos_uv"]))


def _gm_expectation(tmp_path, cells_text):
    """Return the offset that the drain currents' difference at zero input and gm predict, in uV."""
    netlist = DECK.read_text().split(".control")[0]
    control = "\n".join([
        ".control",
        "op",
        "let unbalance = i(vdb) - i(vda)",
        f"let gm_a = @m.xdut.xa.m{DEVICE}[gm]",
        f"let gm_b = @m.xdut.xb.m{DEVICE}[gm]",
        "let expected = -unbalance / ((gm_a + gm_b) / 2) * 1e6",
        "echo expected = $&expected",
        ".endc",
        ".end",
    ]) + "\n"
    deck = tmp_path / "op.sp"
    deck.write_text(netlist + control)
    out = run_bench_on_stand_ins(tmp_path, deck, cells_text, timeout=180)
    assert out.returncode == 0, out.stdout[-2000:]
    return printed(out)["expected"]


@pytest.mark.parametrize("a_wider", [True, False])
def test_unequal_devices_in_both_orders(tmp_path, a_wider):
    widths = (4.04, 4.0) if a_wider else (4.0, 4.04)
    cells = _pair(*widths)
    expected = _gm_expectation(tmp_path, cells)
    out, values = _run(tmp_path, cells)
    print(f"widths {widths}: vos {values.get('vos_uv')} uV against {expected:.4g} uV from gm")
    assert out.returncode == 0, out.stdout[-2000:]
    # The wider device is the stronger one, so it needs less gate voltage
    assert (values["vos_uv"] < 0) == a_wider
    assert values["vos_uv"] == pytest.approx(expected, rel=0.03)
    assert values["vos_abs_uv"] == pytest.approx(abs(values["vos_uv"]))


@pytest.mark.parametrize("offset_uv", [100.5, 99.5, -100.5, -99.5])
def test_offset_near_the_layout_limit_is_read(tmp_path, offset_uv):
    out, values = _run(tmp_path, _pair(offset=offset_uv * 1e-6))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["vos_uv"] == pytest.approx(offset_uv, abs=0.05)
    assert (values["vos_abs_uv"] > 100) == (abs(offset_uv) > 100)


@pytest.mark.parametrize("corner,vdd,temp", CORNERS)
def test_every_corner_and_crossing(tmp_path, corner, vdd, temp):
    out, values = _run(tmp_path, _at(vdd, temp) + _pair(offset=1234.5e-6, corner=corner))
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["vos_uv"] == pytest.approx(1234.5, abs=0.1)


@pytest.mark.parametrize("offset", [40e-3, -40e-3])
def test_currents_that_never_cross_give_no_figure(tmp_path, offset):
    out, values = _run(tmp_path, _pair(offset=offset))
    _no_figure(out, values, "currents never cross")


@pytest.mark.parametrize("side", ["a", "b"])
def test_open_drain_gives_no_figure(tmp_path, side):
    cells = _pair(drain_a="open_drain") if side == "a" else _pair(drain_b="open_drain")
    out, values = _run(tmp_path, cells)
    _no_figure(out, values, "currents never cross")


def test_tail_current_lost_elsewhere_gives_no_figure(tmp_path):
    out, values = _run(tmp_path, _pair(extra="Rleak S B 100k\n"))
    _no_figure(out, values, "do not carry the tail current")


def test_no_operating_point_gives_no_figure(tmp_path):
    # A node with no DC solution: 1 mA into 1 kohm, and 2 mA drawn out whenever it is above 0.5 V
    trap = "Ifeed B trap 1m\nRtrap trap B 1k\nBtrap trap B I = V(trap,B) > 0.5 ? 2m : 0\n"
    out, values = _run(tmp_path, _pair(extra=trap))
    _no_figure(out, values, "sweep did not complete")


def test_sweep_that_stops_part_way_gives_no_figure(tmp_path):
    # The trap above, armed only once the input passes +10 mV
    trap = "Bfeed B trap I = V(GA,GB) > 0.01 ? 1m : 0.2m\nRtrap trap B 1k\nBtrap trap B I = V(trap,B) > 0.5 ? 2m : 0\n"
    out, values = _run(tmp_path, _pair(extra=trap))
    _no_figure(out, values, "sweep did not complete")


def test_missing_cell_gives_no_figure(tmp_path):
    out, values = _run(tmp_path, kit_mos("tt"))
    assert not values
    assert out.returncode != 0
    assert "unknown subckt" in out.stdout + out.stderr


# Hand estimate

def _pelgrom(pdk_root):
    env = dict(os.environ, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    print(f"running {PELGROM.name} with PDK_ROOT={pdk_root}")
    done = subprocess.run([sys.executable, str(PELGROM)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    print(done.stdout[-2000:], done.stderr[-2000:])
    return done


def test_pelgrom_pair_estimate_matches_the_kit_formula(kit_pelgrom):
    done = kit_pelgrom
    assert done.returncode == 0
    # Design review DR5 quotes about 1.98 mV for the kit's formula
    assert printed(done)["pair_sigma_uv"] == pytest.approx(1981, rel=0.005)
    assert "no beta term" in done.stdout


def test_pelgrom_without_the_kit_fails(tmp_path):
    done = _pelgrom(tmp_path / "nokit")
    assert done.returncode != 0
    assert not printed(done)
    assert "is missing" in done.stderr


def test_pelgrom_refuses_a_mismatch_term_it_does_not_know(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "global.spice").write_text(".param sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    (combined / "fet.spice").write_text(
        f".subckt {DEVICE} d g s b mult=1\n"
        ".param l = 1 w = 1\n"
        "+ swx_vth = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
        "+ swx_u0 = {1 + 0.01*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
        "M1 d g s b nmos_model l = {l} w = {w}\n"
        "+ delvto = {swx_vth} mulu0 = {swx_u0}\n"
        f".ends {DEVICE}\n")
    (combined / "sky130.lib.spice").write_text(
        ".lib tt_mm\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n"
        ".include global.spice\n.include fet.spice\n.endl tt_mm\n")
    done = _pelgrom(tmp_path)
    assert done.returncode != 0
    assert not printed(done)
    assert "swx_u0" in done.stderr


def test_committed_decks_are_generated():
    sys.path.insert(0, str(DECK.parent))
    import make_pair

    for cell, (name, _) in make_pair.CELLS.items():
        print(f"comparing {name} with make_pair.py")
        assert (DECK.parent / name).read_text() == make_pair.deck(cell)


# The PMOS pair's deck, run outside CI, reads with the same sign
PMOS_DECK = DECK.parent / "pairp_w4_m4.sp"
PFET = "sky130_fd_pr__pfet_01v8"


def _pairp(width_a, width_b, offset=0.0):
    """A kit-device PMOS pair whose device A sees its gate `offset` V low, so that vos reads +offset."""
    return (kit_mos("tt") +
            ".subckt pairp_w4_m4 DA DB GA GB S B\n"
            f"Voffset GA gate_a {offset!r}\n"
            f"XA DA gate_a S B {PFET} w={width_a} l=0.5 m=4 mult=4\n"
            f"XB DB GB S B {PFET} w={width_b} l=0.5 m=4 mult=4\n"
            ".ends pairp_w4_m4\n")


@pytest.mark.parametrize("a_wider", [True, False])
def test_pmos_deck_sign_in_both_orders(tmp_path, a_wider):
    widths = (4.04, 4.0) if a_wider else (4.0, 4.04)
    out, values = _run(tmp_path, _pairp(*widths), deck=PMOS_DECK)
    print(f"PMOS widths {widths}: vos {values.get('vos_uv')} uV")
    assert out.returncode == 0, out.stdout[-2000:]
    # A stronger PMOS balances with its gate higher, that is with less drive
    assert (values["vos_uv"] > 0) == a_wider
    assert 100 < abs(values["vos_uv"]) < 2000


@pytest.mark.parametrize("offset_uv", [250.0, -250.0])
def test_pmos_deck_reads_a_known_offset(tmp_path, offset_uv):
    out, values = _run(tmp_path, _pairp(4.0, 4.0, offset_uv * 1e-6), deck=PMOS_DECK)
    assert out.returncode == 0, out.stdout[-2000:]
    assert values["vos_uv"] == pytest.approx(offset_uv, abs=0.05)
