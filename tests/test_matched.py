"""Matched MOS primitives: pair, mirror and centroid."""

from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import pytest

from natep.prim.cell import ParamError
from natep.prim.matched import Centroid, Mirror, Pair, spread, unit_order

ROOT = Path(__file__).resolve().parents[1]

PAIR = dict(w=4, l=0.5, m=4, dummies=2)
MIRROR = dict(w=2, l=1, m=2, ratio=4, dummies=2)
CENTROID = dict(w=1, l=0.15, m=8, rows=2, dummies=2)


def natep(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "natep.cli", *args], capture_output=True, text=True, cwd=cwd or ROOT)


# Parameters just past each limit
@pytest.mark.parametrize("change, words", [
    ({"m": 0}, "m = 0 is outside"),
    ({"m": 3}, "m = 3 must be even"),
    ({"m": 66}, "m = 66 is outside"),
    ({"dummies": 1}, "dummies = 1 must be even"),
    ({"dummies": -2}, "dummies = -2 is outside"),
    ({"dummies": 10}, "dummies = 10 is outside"),
    ({"w": 0.415}, "w = 0.415 um is outside"),
    ({"l": 0.14}, "l = 0.14 um is outside"),
    ({"l": 0.155}, "not a multiple of 10 nm"),
    ({"pattern": "AABB"}, "pattern must be ABBA or ABAB"),
    ({"type": "x"}, "type must be n or p"),
    ({"ring": "yes"}, "ring must be true or false"),
])
def test_pair_refuses_past_limits(change, words):
    with pytest.raises(ParamError, match=words):
        Pair(**{**PAIR, **change})


@pytest.mark.parametrize("change, words", [
    ({"ratio": 0}, "ratio = 0 is outside"),
    ({"ratio": 9}, "ratio = 9 is outside"),
    ({"ratio": 1.5}, "ratio must be a whole number"),
    ({"m": 0}, "m = 0 is outside"),
    ({"m": 3}, "m = 3 must be even"),
    ({"m": 8, "ratio": 8}, "72 fingers, over 64"),
    ({"dummies": 3}, "dummies = 3 must be even"),
])
def test_mirror_refuses_past_limits(change, words):
    with pytest.raises(ParamError, match=words):
        Mirror(**{**MIRROR, **change})


@pytest.mark.parametrize("change, words", [
    ({"rows": 1}, "rows = 1 is outside"),
    ({"rows": 3}, "rows = 3 must be even"),
    ({"rows": 10}, "rows = 10 is outside"),
    ({"devices": 3}, "devices = 3 is outside"),
    ({"devices": 1}, "devices = 1 is outside"),
    ({"m": 6}, "m = 6 does not split"),
    ({"m": 0}, "m = 0 is outside"),
    ({"dummies": 5}, "dummies = 5 must be even"),
])
def test_centroid_refuses_past_limits(change, words):
    with pytest.raises(ParamError, match=words):
        Centroid(**{**CENTROID, **change})


def test_largest_sizes_are_drawn():
    print("drawing the largest mirror ratio and centroid rows")
    Mirror(**{**MIRROR, "m": 6, "ratio": 8}).layout()
    Centroid(**{**CENTROID, "m": 16, "rows": 8}).layout()


def test_cli_refuses_odd_dummies_and_writes_nothing(tmp_path):
    out = tmp_path / "pair"
    run = natep("prim", "pair", "--w", "4", "--l", "0.5", "--m", "4", "--dummies", "3", "-o", str(out))
    assert run.returncode == 2, run.stderr
    assert "dummies = 3 must be even" in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1
    assert not out.exists()


@pytest.mark.parametrize("kind, args", [
    ("pair", ["--w", "4", "--l", "0.5", "--m", "4", "--dummies", "2", "--ring"]),
    ("mirror", ["--w", "2", "--l", "1", "--m", "2", "--ratio", "4", "--ring"]),
    ("centroid", ["--w", "1", "--l", "0.15", "--m", "8", "--rows", "2", "--type", "p"]),
])
def test_same_parameters_give_the_same_gds(tmp_path, kind, args):
    print(f"building {kind} twice")
    for run in ("a", "b"):
        done = natep("prim", kind, *args, "--netlister", "plain", "-o", str(tmp_path / run))
        assert done.returncode == 0, done.stderr
    assert (tmp_path / "a" / f"{kind}.gds").read_bytes() == (tmp_path / "b" / f"{kind}.gds").read_bytes()


# Placement
def test_unit_orders():
    assert unit_order(4, "ABBA") == list("ABBA")
    assert unit_order(8, "ABBA") == list("ABBAABBA")
    assert unit_order(4, "ABAB") == list("ABAB")
    assert unit_order(2, "ABBA") == list("AB")


@pytest.mark.parametrize("total, count, places", [(5, 1, [2]), (10, 2, [2, 7]), (9, 1, [4]), (4, 4, [0, 1, 2, 3])])
def test_spread_is_symmetric(total, count, places):
    assert spread(total, count) == places


def _centre(units):
    """Return the mean place of each device's units over the rows."""
    sums = {}
    for y, row in enumerate(units):
        for x, dev in enumerate(row):
            sx, sy, n = sums.get(dev, (0, 0, 0))
            sums[dev] = (sx + x, sy + y, n + 1)
    return {dev: (sx / n, sy / n) for dev, (sx, sy, n) in sums.items()}


@pytest.mark.parametrize("m, rows", [(4, 2), (8, 2), (16, 4), (8, 4)])
def test_centroid_devices_share_their_centre(m, rows):
    cell = Centroid(**{**CENTROID, "m": m, "rows": rows})
    centres = _centre(cell.rows())
    assert centres["A"] == centres["B"]
    assert [len(r) for r in cell.rows()] == [m // rows] * rows


def test_abba_pair_shares_its_centre():
    centres = _centre(Pair(**PAIR).rows())
    assert centres["A"] == centres["B"]


def test_mirror_reference_sits_in_the_middle():
    row = Mirror(**MIRROR).rows()[0]
    assert row == list("OOROO")


# Circuit
def test_pair_circuit_counts_fingers():
    devices = {d.name: d for d in Pair(**PAIR).circuit().devices}
    assert devices["MA"].terminals == {"d": "DA", "g": "GA", "s": "S", "b": "B"}
    assert devices["MB"].terminals == {"d": "DB", "g": "GB", "s": "S", "b": "B"}
    assert devices["MA"].params["m"] == devices["MB"].params["m"] == 4
    assert devices["MDUM"].params["m"] == 2
    assert set(devices["MDUM"].terminals.values()) == {"S", "B"}


def test_mirror_circuit_ratio():
    devices = {d.name: d for d in Mirror(**MIRROR).circuit().devices}
    assert devices["MREF"].params["m"] == 2
    assert devices["MOUT"].params["m"] == 8
    assert devices["MOUT"].terminals["g"] == devices["MREF"].terminals["d"] == "IN"


def test_no_dummy_device_without_dummies():
    assert [d.name for d in Pair(**{**PAIR, "dummies": 0}).circuit().devices] == ["MA", "MB"]


@pytest.mark.parametrize("kind, ring, tap", [("n", True, "p+"), ("p", True, "n+"), ("n", False, "p+"), ("p", False, "n+")])
def test_body_recorded_with_its_tie(tmp_path, kind, ring, tap):
    cell = Pair(**PAIR, ring=ring, type=kind)
    cell.write(str(tmp_path))
    record = json.loads((tmp_path / "pair.json").read_text())
    assert [(b["kind"], b["net"], b["tie"]["side"]) for b in record["bodies"]] == [(tap, "B", "bottom")]
    x0, y0, x1, y1 = record["bodies"][0]["tie"]["box"]
    bx0, by0, bx1, by1 = (round(v * 1000) for v in record["bbox_um"])
    assert bx0 <= x0 < x1 <= bx1 and by0 <= y0 < y1 <= by1


# The signed-off cells, each port labelled once on metal in the top cell
def test_signed_off_cells_label_every_port_once(tmp_path):
    from conftest import makefile_cells
    from natep.check.layout import port_problems
    from natep.tech import sky130

    cells = {name: args for name, args in makefile_cells().items() if args[0] in ("pair", "mirror", "centroid")}
    assert len(cells) == 5
    builds = [[*args, "--name", name, "-o", str(tmp_path / name)] for name, args in cells.items()]
    builds.append(["pair", "--w", "4", "--l", "0.5", "--m", "4", "--dummies", "2", "--ring", "-o", str(tmp_path / "pair")])
    builds.append(["ring", "--around", str(tmp_path / "pair"), "--kind", "p+", "-o", str(tmp_path / "pair_gr")])
    for args in builds:
        print("natep prim " + " ".join(args[:-2]))
        done = natep("prim", *args, "--netlister", "plain")
        assert done.returncode == 0, done.stderr
    for folder in sorted(p for p in tmp_path.iterdir()):
        record = json.loads((folder / f"{folder.name}.json").read_text())
        assert port_problems(folder / f"{folder.name}.gds", record["ports"], sky130) == [], folder.name


@pytest.mark.parametrize("dummies", [0, 2, 4])
def test_outer_source_strips_get_every_other_contact(dummies):
    _, d = Pair(**{**PAIR, "dummies": dummies}).layout()
    core = d.meta["array"].strips[0]
    end, nf = dummies // 2, core.nf
    counts = {i: len(ys) for i, ys in core.contacts.items()}
    print(f"dummies {dummies}: licons per strip {counts}")
    for i in (end, nf - end):
        assert counts[i] == (counts[end + 2] + 1) // 2
    assert all(counts[i] == counts[end + 2] for i in range(nf + 1) if i not in (end, nf - end))
