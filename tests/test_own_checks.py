"""Own checks of the primitives"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import bench_figures, no_figure, printed, refused
from natep.layout.draw import write_gds
from natep.measure import devices
from natep.prim.cell import ParamError
from natep.prim.matched import Centroid, Mirror, Pair
from natep.prim.mos import Mos
from natep.prim.ring import Ringed
from test_rings import SHARED_P, check, expect, pair

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "prims"
sys.path.insert(0, str(BENCHES))

import make_pair  # noqa: E402
import pelgrom  # noqa: E402

TT = devices.Corner("tt", "typ", "typ", 27.0)
SS = devices.Corner("ss", "high", "high", 125.0)
FF = devices.Corner("ff", "low", "low", -40.0)
QUANTITY = {"res": ("r", "ohm"), "mim": ("c", "ff")}


def side_names(cells) -> list[tuple[str, tuple]]:
    return [(f"{cell}{'_' + side if side else ''}", size) for cell, sides in cells.items() for side, size in sides.items()]


def hand_run(bench: str, corner=TT, hand=None) -> dict[str, float]:
    """Return the figures of a run whose every value is its hand value."""
    cells = devices.RESISTORS if bench == "res" else devices.CAPACITORS
    hand = hand or (devices.resistor_hand if bench == "res" else devices.mim_hand)
    quantity, unit = QUANTITY[bench]
    return {f"{quantity}_{name}_{unit}": hand(*size, corner) for name, size in side_names(cells)}


def post(bench: str, measured: dict[str, float], corner=TT) -> dict[str, float]:
    """Return the figures that the post step works out from a run's output, in-process."""
    text = "".join(f"{name} = {value!r}\n" for name, value in measured.items())
    found, _ = devices.figures(bench, text, corner)
    names = [name for name, _ in found]
    assert len(names) == len(set(names)), names
    return dict(found)


def skew(measured: dict, bench: str, cell: str, a_pct: float, b_pct: float) -> dict:
    """Move a pair's sides off their values by a_pct and b_pct."""
    quantity, unit = QUANTITY[bench]
    out = dict(measured)
    out[f"{quantity}_{cell}_a_{unit}"] *= 1 + a_pct / 100
    out[f"{quantity}_{cell}_b_{unit}"] *= 1 + b_pct / 100
    return out


SIDES = [(0.2, 0.5), (0.5, 0.2)]
SIDE_IDS = ["a first", "b first"]


# Worse side of a pair

@pytest.mark.parametrize("a_pct, b_pct", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("bench, cell", [("res", "rpair_w141_r4"), ("res", "rpair_w069_r2"), ("mim", "cpair_w4_r2")])
def test_pair_error_is_the_worse_side(bench, cell, a_pct, b_pct):
    found = post(bench, skew(hand_run(bench), bench, cell, a_pct, b_pct))
    print(f"{cell}: sides {found[f'err_{cell}_a_pct']:.4g}% and {found[f'err_{cell}_b_pct']:.4g}%, "
          f"pair {found[f'err_{cell}_pct']:.4g}%")
    assert found[f"err_{cell}_a_pct"] == pytest.approx(a_pct, rel=1e-6)
    assert found[f"err_{cell}_b_pct"] == pytest.approx(b_pct, rel=1e-6)
    assert found[f"err_{cell}_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("a_pct, b_pct", SIDES, ids=SIDE_IDS)
def test_pair_error_against_ngspice_is_the_worse_side(a_pct, b_pct):
    def without_tc(w, l, units, corner):
        return devices.resistor_hand(w, l, units, corner, body_tc=False)
    measured = skew(hand_run("res", hand=without_tc), "res", "rpair_w141_r4", a_pct, b_pct)
    assert post("res", measured)["err_ngspice_rpair_w141_r4_pct"] == pytest.approx(0.5, rel=1e-6)


# Finger limit

AT_THE_LIMIT = [
    (Pair, dict(w=4, l=0.5, m=64)),
    (Mirror, dict(w=2, l=1, m=8, ratio=7)),
    (Mirror, dict(w=2, l=1, m=16, ratio=3)),
    (Mirror, dict(w=2, l=1, m=32, ratio=1)),
    (Centroid, dict(w=1, l=0.15, m=64, rows=2)),
]


@pytest.mark.parametrize("make, size", AT_THE_LIMIT,
                         ids=["pair m 64", "mirror m 8 ratio 7", "mirror m 16 ratio 3", "mirror m 32 ratio 1", "centroid m 64"])
def test_64_fingers_are_built(make, size):
    cell = make(**size)
    fingers = {device.name: device.params["m"] for device in cell.circuit().devices if device.name != "MDUM"}
    print(f"{make.__name__} {size}: {fingers}")
    if make is Mirror:
        assert sum(fingers.values()) == 64
    else:
        assert set(fingers.values()) == {64}

    # Draw the layout
    _, drawer = cell.layout()
    assert drawer.meta["array"] is not None


@pytest.mark.parametrize("make, size, words", [
    (Pair, dict(w=4, l=0.5, m=66), "m = 66 is outside 2 .. 64"),
    (Mirror, dict(w=2, l=1, m=22, ratio=2), "makes 66 fingers, over 64"),
    (Mirror, dict(w=2, l=1, m=34, ratio=1), "makes 68 fingers, over 64"),
    (Centroid, dict(w=1, l=0.15, m=68, rows=2), "m = 68 is outside 2 .. 64"),
], ids=["pair m 66", "mirror m 22 ratio 2", "mirror m 34 ratio 1", "centroid m 68"])
def test_past_64_fingers_refused(make, size, words):
    message = refused(make, **size)
    print(message)
    assert words in message


# Figures printed more than once

@pytest.mark.parametrize("first, last", [(1.5, 2.5), (2.5, 1.5)])
def test_figure_printed_twice_is_read_at_its_last_value(first, last):
    text = f"vbe_pnp_mv = {first}\ndvbe_mv = 53.7\nvbe_pnp_mv = {last}\n"
    assert devices.read_figures(text, ["vbe_pnp_mv", "dvbe_mv"]) == {"vbe_pnp_mv": last, "dvbe_mv": 53.7}


def test_figure_garbled_at_its_last_print_fails():
    with pytest.raises(devices.DeviceError, match="not a number"):
        devices.read_figures("dvbe_mv = 53.7\ndvbe_mv = 53.7x\n", ["dvbe_mv"])


# Ring fault reported once

NO_IMPLANT = "guard ring missing: tap loop at (-2.11, -2.11)-(4.91, 2.61) um lies wholly in neither psdm nor nsdm"


def _implant_off(layer):
    def edit(drawer, inner, outer):
        drawer.cell.shapes(drawer.layer(layer)).clear()
    return edit


@pytest.mark.parametrize("case, groups, around", [
    ("every device in its group", {"nmos": ({"kind": "NMOS"}, ["p+", "n+"]), "pmos": ({"kind": "PMOS"}, ["n+"])}, None),
    ("PMOS a member of the NMOS ring", {"nmos": ({"kind": "NMOS"}, ["p+"])}, SHARED_P),
], ids=["groups", "member"])
def test_device_in_a_loop_without_implant_gives_one_line(case, groups, around, tmp_path):
    print(f"case: pair with the n+ ring's nsdm removed, {case}")
    extra = {"p_around": around} if around else {}
    found, _ = check(pair(tmp_path, _implant_off("nsdm"), **extra), expect(tmp_path, groups))
    missing = [line for line in found if line.startswith("guard ring missing")]
    assert len(missing) == 1, found
    assert found == [NO_IMPLANT]


# Temperature range of a corner

@pytest.mark.parametrize("temp", [-60.0, 200.0, -59.999, 199.999])
def test_temperature_at_each_end_accepted(temp):
    assert devices.Corner("tt", "typ", "typ", temp).temp == temp


@pytest.mark.parametrize("temp", [-60.001, 200.001, -1e6, math.nan, math.inf, -math.inf])
def test_temperature_outside_the_range_refused(temp):
    with pytest.raises(devices.DeviceError, match="is outside -60 to 200 C"):
        devices.Corner("tt", "typ", "typ", temp)


# Tail current lost over part of the pair bench's sweep

# Leak 4 uA of the 20 uA tail at +30 mV and nothing at or below +10 mV (81 of the 121 points)
PART_LEAK = """.model stand_in nmos level=1 vto=0.4 kp=200u lambda=0.01
.subckt pair DA DB GA GB S B
MA DA GA S B stand_in w=4u l=0.5u
MB DB GB S B stand_in w=4u l=0.5u
Bleak S B I = 4u * max(V(GA, GB) - 0.01, 0) / 0.02
.ends pair
"""


def test_tail_lost_over_part_of_the_sweep_gives_no_figure(tmp_path):
    deck = tmp_path / "pair.sp"
    deck.write_text(make_pair.deck("pair"))
    out, values = bench_figures(tmp_path, deck, PART_LEAK, timeout=60)
    no_figure(out, values, ("vos_uv", "vos_abs_uv"), "do not carry the tail current")
    assert "sweep: 121 points" in out.stdout, out.stdout[-2000:]


# MiM against the area-only card

MIM_SIDES = [name for name, _ in side_names(devices.CAPACITORS)]
MIM_PAIRS = [cell for cell, sides in devices.CAPACITORS.items() if len(sides) > 1]


def test_mim_model_figures_for_every_side():
    found = post("mim", hand_run("mim"))
    model = {name for name in found if "_model_" in name}
    assert model == ({f"hand_model_{name}_ff" for name in MIM_SIDES} | {f"err_model_{name}_pct" for name in MIM_SIDES}
                     | {f"err_model_{cell}_pct" for cell in MIM_PAIRS})


@pytest.mark.parametrize("corner, name, value", [
    (TT, "mim_w5", 2.0 * 5.15 * 5.15),
    (SS, "mim_w20_l10", 2.23 * 20.245 * 10.245),
    (FF, "cpair_w4_r2_b", 4 * 1.78 * 4.055 * 4.055),
], ids=["tt", "ss", "ff"])
def test_mim_model_hand_value(corner, name, value):
    found = post("mim", hand_run("mim", corner), corner)
    print(f"{name} at {corner.cap}: {found[f'hand_model_{name}_ff']:.6g} fF")
    assert found[f"hand_model_{name}_ff"] == pytest.approx(value, rel=1e-12)
    if corner is TT:
        assert found["hand_model_mim_w5_ff"] == pytest.approx(53.045, abs=1e-9)


@pytest.mark.parametrize("a_pct, b_pct", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_mim_model_error(corner, a_pct, b_pct):
    measured = skew(hand_run("mim", corner, devices.mim_model_hand), "mim", "cpair_w5_r1", a_pct, b_pct)
    found = post("mim", measured, corner)
    assert found["err_model_mim_w5_pct"] == pytest.approx(0, abs=1e-9)
    assert found["err_model_cpair_w5_r1_a_pct"] == pytest.approx(a_pct, rel=1e-6)
    assert found["err_model_cpair_w5_r1_b_pct"] == pytest.approx(b_pct, rel=1e-6)
    assert found["err_model_cpair_w5_r1_pct"] == pytest.approx(0.5, rel=1e-6)


def test_post_step_prints_the_mim_model_figures(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"{name} = {value!r}\n" for name, value in hand_run("mim").items()))
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ", SIGNOFF_CAP="typ", SIGNOFF_TEMP="27")
    print("running devices_post.py mim at tt")
    done = subprocess.run([sys.executable, str(BENCHES / "devices_post.py"), "mim"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    values = printed(done)
    assert values["hand_model_mim_w5_ff"] == pytest.approx(53.045, rel=1e-6)
    # Two 4 um plates: 2 x (2.0 x 3.975^2 + 0.19 x 4 x 3.975) fF by the kit card, 2 x 2.0 x 4.15^2 fF by the area-only one
    kit_card = 2 * (2.0 * 3.975 ** 2 + 0.19 * 4 * 3.975)
    assert values["err_model_cpair_w4_r2_pct"] == pytest.approx((kit_card / (4 * 4.15 ** 2) - 1) * 100, rel=1e-5)


# Refusals of the ring around a built cell

@pytest.fixture(scope="module")
def nfet_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells") / "nfet"
    print("building nfet", flush=True)
    Mos(kind="nfet", w=1, l=0.15, fingers=2, name="nfet").write(str(folder))
    return folder


def around(nfet_folder, tmp_path, edit_json=None, edit_gds=None) -> Path:
    """Copy the built nfet, and let edit_json(data) and edit_gds(layout) change it."""
    folder = tmp_path / "around"
    shutil.copytree(nfet_folder, folder)
    if edit_json:
        path = folder / "nfet.json"
        data = json.loads(path.read_text())
        edit_json(data)
        path.write_text(json.dumps(data, indent=1))
    if edit_gds:
        layout = kdb.Layout()
        layout.read(str(folder / "nfet.gds"))
        edit_gds(layout)
        write_gds(layout, str(folder / "nfet.gds"))
    return folder


def ring_refusal(folder) -> str:
    with pytest.raises(ParamError) as error:
        Ringed(around=folder, kind="p+")
    message = str(error.value)
    print(message)
    assert message and "\n" not in message
    return message


def _subckt(data):
    return data["circuit"]["subckts"][0]


def _set_dbu(layout):
    layout.dbu = 0.005


def _ports(ports):
    def edit(data):
        data["ports"] = ports
        _subckt(data)["ports"] = ports
    return edit


def _rename_circuit(data):
    _subckt(data)["name"] = data["circuit"]["top"] = "other"


def _reorder_circuit_ports(data):
    _subckt(data)["ports"] = _subckt(data)["ports"][::-1]


def _bodies(value):
    return lambda data: data.update(bodies=value)


def _bbox(value):
    return lambda data: data.update(bbox_um=value)


RING_REFUSALS = {
    "database unit": ({"edit_gds": _set_dbu}, "nfet.gds: database unit 0.005 um, not 0.001"),
    "duplicate ports": ({"edit_json": _ports(["D", "G", "S", "B", "B"])}, "ports must be a list of distinct names"),
    "ports empty": ({"edit_json": _ports([])}, "ports must be a list of distinct names"),
    "ports as text": ({"edit_json": _ports("DGSB")}, "ports must be a list of distinct names"),
    "circuit of another name": ({"edit_json": _rename_circuit}, "the circuit's name or ports differ from the cell's"),
    "circuit ports in another order": ({"edit_json": _reorder_circuit_ports},
                                       "the circuit's name or ports differ from the cell's"),
    "bodies as a table": ({"edit_json": lambda data: data.update(bodies=data["bodies"][0])}, "bodies must be a list"),
    "bodies as text": ({"edit_json": _bodies("p+")}, "bodies must be a list"),
    "bodies null": ({"edit_json": _bodies(None)}, "bodies must be a list"),
    "bbox of three numbers": ({"edit_json": _bbox([-0.26, -0.025, 1.42])}, "bbox_um must be four numbers"),
    "bbox with a flag": ({"edit_json": _bbox([-0.26, -0.025, 1.42, True])}, "bbox_um must be four numbers"),
}


@pytest.mark.parametrize("case", list(RING_REFUSALS))
def test_ring_refusal(case, nfet_folder, tmp_path):
    print(f"case: ring around an nfet with {case}")
    edits, words = RING_REFUSALS[case]
    folder = around(nfet_folder, tmp_path, **edits)
    message = ring_refusal(folder)
    assert message.startswith(f"{folder}: ")
    assert words in message


def test_ring_of_the_unedited_copy_builds(nfet_folder, tmp_path):
    ringed = Ringed(around=around(nfet_folder, tmp_path), kind="p+")
    assert ringed.ports == ["D", "G", "S", "B"] and ringed.strap is not None


def test_tie_box_outside_the_cell_refused(nfet_folder, tmp_path):
    def edit(data):
        data["bodies"][0]["tie"]["box"] = [-2000, -2000, -1000, -1000]
    message = ring_refusal(around(nfet_folder, tmp_path, edit_json=edit))
    assert "the tie of B at (-2, -2)-(-1, -1) um lies outside the cell" in message


def test_tie_partly_outside_the_cell_refused(nfet_folder, tmp_path):
    def edit(data):
        box = data["bodies"][0]["tie"]["box"]
        box[3] = round(data["bbox_um"][3] * 1000) + 1000
    message = ring_refusal(around(nfet_folder, tmp_path, edit_json=edit))
    assert "lies outside the cell" in message


# Refusals of the Pelgrom estimate

DEVICE = pelgrom.DEVICE
COEFFICIENT = f".param sw_mm_vth0_{DEVICE} = 3.356e-03\n"
VTH = f"+ swx_vth = {{sw_mm_vth0_{DEVICE}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}\n"
DELVTO = "+ delvto = {swx_vth}\n"
SWITCHES = ".param MC_MM_SWITCH=1\n.param mismatch_factor=1\n"


def fet(vth=VTH, delvto=DELVTO, name=DEVICE):
    return (f".subckt {name} d g s b mult=1\n.param l = 1 w = 1\n{vth}"
            f"M1 d g s b nmos_model l = {{l}} w = {{w}}\n{delvto}.ends {name}\n")


def kit(tmp_path, switches=SWITCHES, files=None, includes=None, section="tt_mm") -> Path:
    """Write a made-up kit library under tmp_path, and return the library."""
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    files = {"global.spice": COEFFICIENT, "fet.spice": fet()} if files is None else files
    for name, text in files.items():
        (combined / name).write_text(text)
    lines = "".join(f".include {name}\n" for name in (includes if includes is not None else files))
    library = combined / "sky130.lib.spice"
    library.write_text(f".lib {section}\n{switches}{lines}.endl {section}\n")
    return library


def mismatch_refusal(library) -> str:
    with pytest.raises(pelgrom.EstimateError) as error:
        pelgrom.Mismatch(library, DEVICE, "tt")
    message = str(error.value)
    print(message)
    assert message and "\n" not in message
    return message


def test_made_up_kit_is_read(tmp_path):
    found = pelgrom.Mismatch(kit(tmp_path), DEVICE, "tt")
    assert (found.term, found.coefficient, found.factor, found.area) == ("swx_vth", 3.356e-3, 1.0, "l*w*mult")
    assert found.sigma_vt(4.0, 0.5, 4) == pytest.approx(3.356e-3 / math.sqrt(8))


MISMATCH_REFUSALS = {
    "no tt_mm section": ({"section": "ss_mm"}, "has no section tt_mm"),
    "no MC_MM_SWITCH": ({"switches": ".param mismatch_factor=1\n"}, "does not set MC_MM_SWITCH=1"),
    "MC_MM_SWITCH off": ({"switches": ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n"},
                         "does not set MC_MM_SWITCH=1"),
    "no mismatch_factor": ({"switches": ".param MC_MM_SWITCH=1\n"}, "does not set mismatch_factor"),
    "included file missing": ({"includes": ["global.spice", "fet.spice", "absent.spice"]}, "absent.spice, which is missing"),
    "device twice": ({"files": {"global.spice": COEFFICIENT + fet(), "fet.spice": fet()}}, "defined twice"),
    "no device": ({"files": {"global.spice": COEFFICIENT, "fet.spice": fet(name="sky130_fd_pr__pfet_01v8")}},
                  f"no subcircuit {DEVICE}"),
    "no mismatch term": ({"files": {"global.spice": COEFFICIENT, "fet.spice": fet(vth="+ swx_vth = 0\n")}},
                         "draws mismatch in [], and this estimate knows a threshold term alone"),
    "another term alone": ({"files": {"global.spice": COEFFICIENT,
                                      "fet.spice": fet(vth=VTH.replace("swx_vth", "swx_u0"), delvto="+ mulu0 = {swx_u0}\n")}},
                           "draws mismatch in ['swx_u0']"),
    "term of another form": ({"files": {"global.spice": COEFFICIENT,
                                        "fet.spice": fet(vth="+ swx_vth = {0.003*MC_MM_SWITCH}\n")}},
                             "cannot read the mismatch term of swx_vth"),
    "no coefficient": ({"files": {"global.spice": "", "fet.spice": fet()}},
                       f"expected one definition of sw_mm_vth0_{DEVICE}, found 0"),
    "coefficient twice": ({"files": {"global.spice": COEFFICIENT * 2, "fet.spice": fet()}},
                          f"expected one definition of sw_mm_vth0_{DEVICE}, found 2"),
    "coefficient not a number": ({"files": {"global.spice": f".param sw_mm_vth0_{DEVICE} = abc\n", "fet.spice": fet()}},
                                 "cannot read the number 'abc'"),
    "no delvto": ({"files": {"global.spice": COEFFICIENT, "fet.spice": fet(delvto="")}},
                  "expected one definition of delvto, found 0"),
    "delvto with an offset": ({"files": {"global.spice": COEFFICIENT, "fet.spice": fet(delvto="+ delvto = {swx_vth+0.01}\n")}},
                              "is not proportional to swx_vth"),
    "delvto of zero": ({"files": {"global.spice": COEFFICIENT, "fet.spice": fet(delvto="+ delvto = {0*swx_vth}\n")}},
                       "is not proportional to swx_vth"),
    "delvto of an unknown name": ({"files": {"global.spice": COEFFICIENT,
                                             "fet.spice": fet(delvto="+ delvto = {swx_vth*nf}\n")}},
                                  "cannot evaluate 'nf'"),
    "delvto garbled": ({"files": {"global.spice": COEFFICIENT, "fet.spice": fet(delvto="+ delvto = {swx_vth*}\n")}},
                       "cannot parse 'swx_vth*'"),
    "delvto over zero": ({"files": {"global.spice": COEFFICIENT, "fet.spice": fet(delvto="+ delvto = {swx_vth/(w-4)}\n")}},
                         "division by zero"),
}


@pytest.mark.parametrize("case", list(MISMATCH_REFUSALS))
def test_mismatch_refusal(case, tmp_path):
    options, words = MISMATCH_REFUSALS[case]
    print(f"case: made-up kit with {case}")
    assert words in mismatch_refusal(kit(tmp_path, **options))


def test_pdk_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pelgrom.EstimateError, match="PDK_ROOT is not set"):
        pelgrom.kit_library()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(pelgrom.EstimateError, match="PDK_ROOT is not set"):
        pelgrom.kit_library()


def test_library_missing_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pelgrom.EstimateError, match="sky130.lib.spice is missing"):
        pelgrom.kit_library()
    library = kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert pelgrom.kit_library() == library


@pytest.mark.parametrize("text", [".param vcm=1.0\n", ".param iin=10u\n.param iin=20u\n"], ids=["none", "twice"])
def test_bench_parameter_not_set_once_refused(text, tmp_path):
    deck = tmp_path / "mirror.sp"
    deck.write_text(f"* mirror\n{text}")
    with pytest.raises(pelgrom.EstimateError, match="mirror.sp does not set iin once"):
        pelgrom.bench_parameter(deck, "iin")
    deck.write_text("* mirror\n.param iin=10u vout=0.9\n")
    assert pelgrom.bench_parameter(deck, "iin") == pytest.approx(10e-6)


@pytest.mark.parametrize("output, count", [("", 0), ("gm_over_id = 20\ngm_over_id = 21\n", 2)])
def test_figure_not_printed_once_refused(output, count):
    with pytest.raises(pelgrom.EstimateError, match=f"expected one gm_over_id in the output, found {count}"):
        pelgrom.figure(output, "gm_over_id")
    assert pelgrom.figure("gm_over_id = 20.5\n", "gm_over_id") == 20.5


def test_ngspice_not_on_the_path_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pelgrom.EstimateError, match="ngspice is not on the PATH"):
        pelgrom.ngspice("* empty\n.end\n", tmp_path, "empty")


def test_ngspice_failure_refused(monkeypatch, tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(pelgrom.EstimateError, match=r"ngspice failed on .*deck\.sp: Error: no such model"):
        pelgrom.ngspice("* deck\n.end\n", tmp_path, "deck")


def test_ngspice_time_out_refused(monkeypatch, tmp_path):
    def slow(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs.get("timeout"))
    monkeypatch.setattr(pelgrom.subprocess, "run", slow)
    with pytest.raises(pelgrom.EstimateError, match="ngspice timed out on"):
        pelgrom.ngspice("* deck\n.end\n", tmp_path, "deck")


@pytest.mark.parametrize("samples", ["1", "-1", "-2"])
def test_sample_count_refused(samples, monkeypatch, capsys):
    # Unset PDK_ROOT, so that a count let through fails at once and runs no ngspice
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as error:
        pelgrom.main(["--samples", samples])
    err = capsys.readouterr().err
    print(err)
    assert error.value.code == 2
    assert "--samples needs 0 or at least 2" in err


@pytest.mark.parametrize("samples", [[], ["--samples", "0"], ["--samples", "2"]], ids=["none", "0", "2"])
def test_sample_count_accepted_then_pdk_root_unset_refused(samples, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert pelgrom.main(samples) == 1
    out, err = capsys.readouterr()
    assert err == "pelgrom: PDK_ROOT is not set\n"
    assert not re.search(r"(?m)^\w+ = ", out)


def test_estimate_refusal_is_one_line(monkeypatch, tmp_path, capsys):
    kit(tmp_path, switches=".param MC_MM_SWITCH=1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert pelgrom.main([]) == 1
    out, err = capsys.readouterr()
    assert err == "pelgrom: section tt_mm does not set mismatch_factor\n"
    assert not re.search(r"(?m)^\w+ = ", out)


@pytest.mark.parametrize("text, value", [("1.5u", 1.5e-6), ("3.356e-03", 3.356e-3), ("2meg", 2e6), ("10", 10.0)])
def test_spice_number_read(text, value):
    assert pelgrom.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1.5 u", "--1"])
def test_spice_number_garbled_refused(text):
    with pytest.raises(pelgrom.EstimateError, match="cannot read the number"):
        pelgrom.spice_number(text)
