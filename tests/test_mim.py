"""MiM capacitor cells: mim and cpair."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from natep import netlist
from natep.prim.cell import ParamError
from natep.prim.mim import Mim, MimPair, unit_order
from natep.tech import sky130 as t

ROOT = Path(__file__).resolve().parents[1]
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The cells signed off, as natep prim builds them
SIGNED = {
    "mim_w5": ["mim", "--w", "5", "--l", "5"],
    "mim_w20_l10": ["mim", "--w", "20", "--l", "10"],
    "cpair_w5_r1": ["cpair", "--w", "5", "--l", "5", "--ratio", "1"],
    "cpair_w4_r2": ["cpair", "--w", "4", "--l", "4", "--ratio", "2"],
}


def natep(*args):
    return subprocess.run([sys.executable, "-m", "natep.cli", *args], capture_output=True, text=True, cwd=ROOT)


def region(cell, layer: str) -> kdb.Region:
    ly, d = cell.layout()
    return kdb.Region(d.cell.begin_shapes_rec(d.layer(layer))).merged()


# Sizes just past each limit, refused by the command in one line
@pytest.mark.parametrize("args, words", [
    (["mim", "--w", "0.995", "--l", "5"], "w = 0.995 um is outside 1 .. 30 um"),
    (["mim", "--w", "5", "--l", "0.995"], "l = 0.995 um is outside 1 .. 30 um"),
    (["mim", "--w", "30.005", "--l", "5"], "w = 30.005 um is outside 1 .. 30 um"),
    (["mim", "--w", "5", "--l", "30.005"], "l = 30.005 um is outside 1 .. 30 um"),
    (["mim", "--w", "5.001", "--l", "5"], "w = 5.001 um is not a multiple of 5 nm"),
    (["cpair", "--w", "0.995", "--l", "5", "--ratio", "1"], "w = 0.995 um is outside"),
    (["cpair", "--w", "5", "--l", "30.005", "--ratio", "1"], "l = 30.005 um is outside"),
    (["cpair", "--w", "5", "--l", "5", "--ratio", "0"], "ratio = 0 is outside 1 .. 4"),
    (["cpair", "--w", "5", "--l", "5", "--ratio", "5"], "ratio = 5 is outside 1 .. 4"),
    (["cpair", "--w", "5", "--l", "5", "--ratio", "x"], "invalid int value"),
    (["mim", "--w", "5"], "required: --l"),
])
def test_command_refuses_past_limits(tmp_path, args, words):
    out = tmp_path / "made" / "cell"
    print("natep prim", " ".join(args))
    done = natep("prim", *args, "-o", str(out))
    assert done.returncode == 2, done.stderr
    assert words in done.stderr
    assert done.stderr.strip().count("\n") == 0, done.stderr
    assert not (tmp_path / "made").exists()


@pytest.mark.parametrize("sizes", [dict(w=1, l=1), dict(w=30, l=30), dict(w=1, l=30)])
def test_limits_themselves_are_drawn(sizes):
    print("drawing a MiM at", sizes)
    cell = Mim(**sizes)
    capm = region(cell, "capm")
    assert capm.count() == 1
    box = capm.bbox()
    assert (box.width(), box.height()) == (round(sizes["w"] * 1000), round(sizes["l"] * 1000))


def test_largest_pair_is_drawn():
    print("drawing cpair w 30 l 30 ratio 4")
    cell = MimPair(w=30, l=30, ratio=4)
    assert region(cell, "capm").count() == 10


@pytest.mark.parametrize("make", [lambda: Mim(w=5, l=5, tech="nokit"), lambda: MimPair(w=5, l=5, ratio=1.5),
                                  lambda: Mim(w="five", l=5), lambda: Mim(w=None, l=5)])
def test_garbled_parameters_are_refused(make):
    print("a garbled parameter")
    with pytest.raises(ParamError):
        make()


# Same parameters, same bytes
@pytest.mark.parametrize("name", sorted(SIGNED))
def test_same_parameters_give_the_same_gds(tmp_path, name):
    print("building", name, "twice")
    gds = []
    for run in ("one", "two"):
        done = natep("prim", *SIGNED[name], "--name", name, "--netlister", "plain", "-o", str(tmp_path / run))
        assert done.returncode == 0, done.stderr
        gds.append((tmp_path / run / f"{name}.gds").read_bytes())
    assert gds[0] == gds[1]


def test_mim_device_follows_parameters():
    print("one device of mim w 20 l 10")
    s = Mim(w=20, l=10).circuit()
    assert s.ports == ["TOP", "BOT"]
    assert len(s.devices) == 1
    dev = s.devices[0]
    assert dev.kind == "mim"
    assert dev.terminals == {"c0": "TOP", "c1": "BOT"}
    assert dev.params == {"w": 20, "l": 10, "m": 1}


@pytest.mark.parametrize("ratio", [1, 2, 3, 4])
def test_pair_devices_follow_parameters(ratio):
    print("devices and capm of cpair w 4 l 3 ratio", ratio)
    cell = MimPair(w=4, l=3, ratio=ratio)
    s = cell.circuit()
    assert s.ports == ["TA", "TB", "BOT"]
    tops = [dev.terminals["c0"] for dev in s.devices]
    assert tops.count("TA") == 2
    assert tops.count("TB") == 2 * ratio
    for dev in s.devices:
        assert dev.kind == "mim"
        assert dev.terminals["c1"] == "BOT"
        assert dev.params == {"w": 4, "l": 3, "m": 1}

    # One capm of w by l for each device
    capms = list(region(cell, "capm").each())
    assert len(capms) == len(s.devices)
    assert all((p.bbox().width(), p.bbox().height()) == (4000, 3000) for p in capms)


@pytest.mark.parametrize("ratio, row", [(1, "ABBA"), (2, "BABBAB"), (3, "BABBBBAB"), (4, "BBABBBBABB")])
def test_unit_order_is_common_centroid(ratio, row):
    print("unit order of ratio", ratio)
    order = unit_order(ratio)
    assert "".join(order) == row
    assert order == order[::-1]
    middle = (len(order) - 1) / 2
    for dev in "AB":
        places = [i for i, unit in enumerate(order) if unit == dev]
        assert sum(places) / len(places) == middle


def test_top_plates_of_a_and_b_are_apart():
    print("met4 of cpair ratio 2: one shape each for TA and TB")
    cell = MimPair(w=4, l=4, ratio=2)
    ly, d = cell.layout()
    met4 = kdb.Region(d.cell.begin_shapes_rec(d.layer("met4"))).merged()
    assert met4.count() == 2
    labels = {s.text.string: (s.text.x, s.text.y) for s in d.cell.shapes(d.layer("met4_label")).each()}
    assert set(labels) == {"TA", "TB"}
    holders = [[p for p in met4.each() if p.inside(kdb.Point(*xy))] for xy in labels.values()]
    assert all(len(h) == 1 for h in holders)
    assert holders[0][0] != holders[1][0]


# 1.28 um leaves no room beside the via3 array, so its capm.4 enclosure is exactly the rule
@pytest.mark.parametrize("make", [lambda: Mim(w=1, l=1), lambda: Mim(w=1.28, l=5.28), lambda: Mim(w=20, l=10),
                                  lambda: MimPair(w=1, l=1, ratio=1), lambda: MimPair(w=4, l=4, ratio=2)])
def test_rules_drawn_to_are_kept(make):
    cell = make()
    print("rules of", cell.name, cell.params())
    r = t.RULES
    capm, met3, via3, met4 = (region(cell, layer) for layer in ("capm", "met3", "via3", "met4"))
    assert capm.width_check(r["capm.1"]).is_empty()
    assert capm.space_check(r["capm.2a"]).is_empty()
    # Keep capm.2b between the grown plates even where the shared met3 is not counted
    assert capm.sized(r["capm.3"]).isolated_check(r["capm.2b"]).is_empty()
    assert met3.enclosing_check(capm, r["capm.3"]).is_empty()
    assert capm.enclosing_check(via3, r["capm.4"]).is_empty()
    assert (via3 - capm).is_empty()
    assert via3.space_check(r["via3.2"]).is_empty()
    assert met4.enclosing_check(via3, r["m4.3"]).is_empty()
    assert met4.width_check(r["m4.1"]).is_empty()
    assert met4.space_check(r["m4.2"]).is_empty()
    assert all(p.bbox().width() == r["via3.1"] == p.bbox().height() for p in via3.each())

    # BOT is labelled on met3 outside the capm
    ly, d = cell.layout()
    bot = [s.text for s in d.cell.shapes(d.layer("met3_label")).each()]
    assert [text.string for text in bot] == ["BOT"]
    point = kdb.Point(bot[0].x, bot[0].y)
    assert any(p.inside(point) for p in met3.each())
    assert not any(p.inside(point) for p in capm.each())


@pytest.mark.parametrize("mode", ["plain", "hdl21"])
def test_both_netlisters_name_the_model(mode):
    print("netlisting with", mode)
    chosen = netlist.choose(mode)
    mim = chosen.netlist(Mim(w=20, l=10).circuit(), t)
    pair = chosen.netlist(MimPair(w=4, l=4, ratio=2).circuit(), t)
    assert mim.count(MODEL) == 1
    assert pair.count(MODEL) == 6
    flat = " ".join(mim.replace("\n+", " ").split())
    assert "TOP BOT " + MODEL in flat
    assert "w='20'" in flat or "w=20" in flat
    assert "l='10'" in flat or "l=10" in flat
