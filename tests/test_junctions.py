"""MOS junction areas and perimeters against the drawn strips"""

from __future__ import annotations

import klayout.db as kdb
import pytest

from natep.circuit import Device
from natep.layout import mos as mosl
from natep.netlist import plain
from natep.prim.mos import Mos
from natep.prim.nand import Nand
from natep import tech as techs

SKY = techs.get("sky130")


def drawn_strips(cell) -> list[float]:
    """Return the length along x of each diffusion strip between gates, in um, left to right."""
    ly, drawer = cell.layout()
    top = drawer.cell
    diff = kdb.Region(top.begin_shapes_rec(ly.layer(*SKY.LAYERS["diff"]))).merged()
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*SKY.LAYERS["poly"]))).merged()
    strips = sorted((diff - poly).each(), key=lambda polygon: polygon.bbox().left)
    return [polygon.bbox().width() * ly.dbu for polygon in strips]


def params(cell) -> dict:
    (device,) = cell.circuit().devices
    return device.params


def test_two_fingers_by_hand():
    mos = Mos("nfet", w=1.0, l=0.15, fingers=2)
    strips = drawn_strips(mos)
    print(f"2 fingers, w 1 um: strips {strips} um")
    assert strips == pytest.approx([0.29, 0.28, 0.29])

    # Sources on both ends, the drain shared between the two fingers; m = 2 copies
    hand = {"ad": strips[1] * 1.0 / 2, "as": (strips[0] + strips[2]) * 1.0 / 2,
            "pd": 2 * (strips[1] + 1.0) / 2, "ps": (2 * (strips[0] + 1.0) + 2 * (strips[2] + 1.0)) / 2}
    print(f"hand {hand}, netlist {params(mos)}")
    assert hand == pytest.approx({"ad": 0.14, "as": 0.29, "pd": 1.28, "ps": 2.58})
    assert {key: params(mos)[key] for key in hand} == pytest.approx(hand)


def test_three_fingers_by_hand():
    mos = Mos("pfet", w=2.0, l=0.5, fingers=3)
    strips = drawn_strips(mos)
    print(f"3 fingers, w 2 um: strips {strips} um")
    assert strips == pytest.approx([0.29, 0.28, 0.28, 0.29])

    # S D S D: one inner and one end strip on each side, over m = 3 copies
    hand = {"ad": (strips[1] + strips[3]) * 2.0 / 3, "as": (strips[0] + strips[2]) * 2.0 / 3,
            "pd": (2 * (strips[1] + 2.0) + 2 * (strips[3] + 2.0)) / 3,
            "ps": (2 * (strips[0] + 2.0) + 2 * (strips[2] + 2.0)) / 3}
    print(f"hand {hand}, netlist {params(mos)}")
    assert hand == pytest.approx({"ad": 0.38, "as": 0.38, "pd": 3.046667, "ps": 3.046667})
    assert {key: params(mos)[key] for key in hand} == pytest.approx(hand)


def test_stack_shares_its_inner_strips():
    nand = Nand(inputs=3)
    devices = {device.name: device.params for device in nand.circuit().devices}
    print(plain.netlist(nand.circuit()))

    # VSS end strip, two uncontacted inner strips, Y end strip, each 1.26 um wide
    assert devices["MNA"]["as"] == pytest.approx(0.29 * 1.26) and devices["MNA"]["ad"] == pytest.approx(0.14 * 1.26)
    assert devices["MNB"]["as"] == devices["MNB"]["ad"] == pytest.approx(0.14 * 1.26)
    assert devices["MNC"]["ad"] == pytest.approx(0.29 * 1.26) and devices["MNC"]["pd"] == pytest.approx(2 * (0.29 + 1.26))
    assert devices["MPB"]["ps"] == pytest.approx(0.28 + 0.84)


@pytest.mark.parametrize("sides", [[], [(0, 2)], [(1, 1)], [(3, 4)], [(-1, 0)]])
def test_sides_that_are_no_finger_refused(sides):
    with pytest.raises(ValueError):
        mosl.junctions(1000, 3, sides)


@pytest.mark.parametrize("value", [0, -0.1, True, "0.2"])
def test_device_refuses_a_bad_junction(value):
    with pytest.raises(ValueError, match="ad must be a positive number"):
        Device("M1", "nfet", {"d": "D", "g": "G", "s": "S", "b": "B"}, {"w": 1, "l": 0.15, "m": 1, "ad": value})
