"""Parameter limits and unit cells"""

from __future__ import annotations

import json

import pytest

from conftest import refused, run_natep, tree
from natep.prim.inverter import Inverter
from natep.prim.nand import Nand

INV = dict(wn=0.42, wp=0.84, l=0.15, fingers=1)
NAND = dict(inputs=2, wn=0.84, wp=0.84, l=0.15)

# (parameter, value just past the limit, the limit itself)
INV_LIMITS = [
    ("wn", 0.415, 0.42), ("wp", 0.415, 0.42), ("l", 0.14, 0.15),
    ("wn", 100.005, 100.0), ("wp", 100.005, 100.0), ("l", 100.01, 100.0),
    ("l", 0.155, 0.16),          # off the 10 nm step
    ("wn", 0.4225, 0.425),       # off the 5 nm grid
    ("fingers", 0, 1), ("fingers", 33, 32),
]
NAND_LIMITS = [
    ("wn", 0.415, 0.42), ("wp", 0.415, 0.42), ("l", 0.14, 0.15),
    ("wn", 100.005, 100.0), ("wp", 100.005, 100.0), ("l", 100.01, 100.0),
    ("l", 0.155, 0.16),
    ("inputs", 4, 3), ("inputs", 1, 2),
]


@pytest.mark.parametrize("key,bad,limit", INV_LIMITS, ids=[f"{k}={b}" for k, b, _ in INV_LIMITS])
def test_inverter_limit(key, bad, limit):
    msg = refused(Inverter, **{**INV, key: bad})
    assert key in msg, f"the message does not name {key}: {msg}"
    cell = Inverter(**{**INV, key: limit})
    cell.layout()
    assert cell.params()[key] == limit


@pytest.mark.parametrize("key,bad,limit", NAND_LIMITS, ids=[f"{k}={b}" for k, b, _ in NAND_LIMITS])
def test_nand_limit(key, bad, limit):
    msg = refused(Nand, **{**NAND, key: bad})
    assert key.rstrip("s") in msg.lower(), f"the message does not name {key}: {msg}"
    cell = Nand(**{**NAND, key: limit})
    cell.layout()
    assert cell.params()[key] == limit


@pytest.mark.parametrize("make,kw", [(Inverter, INV), (Nand, NAND)], ids=["inv", "nand"])
def test_unknown_kit_refused(make, kw):
    msg = refused(make, **kw, tech="nokit")
    assert "nokit" in msg


@pytest.mark.parametrize("make,kw", [(Inverter, INV), (Nand, NAND)], ids=["inv", "nand"])
def test_bad_name_refused(make, kw):
    refused(make, **kw, name="1 bad/name")


INV_ARGS = ["prim", "inv", "--wn", "0.42", "--wp", "0.84", "--l", "0.15", "--fingers", "1"]
NAND_ARGS = ["prim", "nand", "--inputs", "2", "--wn", "0.84", "--wp", "0.84", "--l", "0.15"]


def swap(args, key, value):
    i = args.index(key)
    return args[: i + 1] + [value] + args[i + 2:]


CLI_BAD = {
    "inv wn 0.415": swap(INV_ARGS, "--wn", "0.415"),
    "inv wp 0.415": swap(INV_ARGS, "--wp", "0.415"),
    "inv l 0.14": swap(INV_ARGS, "--l", "0.14"),
    "inv l 0.155": swap(INV_ARGS, "--l", "0.155"),
    "inv fingers 0": swap(INV_ARGS, "--fingers", "0"),
    "inv fingers 33": swap(INV_ARGS, "--fingers", "33"),
    "inv kit nokit": INV_ARGS + ["--kit", "nokit"],
    "nand inputs 4": swap(NAND_ARGS, "--inputs", "4"),
    "nand inputs 1": swap(NAND_ARGS, "--inputs", "1"),
    "nand wn 0.415": swap(NAND_ARGS, "--wn", "0.415"),
    "nand kit nokit": NAND_ARGS + ["--kit", "nokit"],
    # argparse errors
    "inv wn not a number": swap(INV_ARGS, "--wn", "wide"),
    "inv fingers not whole": swap(INV_ARGS, "--fingers", "1.5"),
    "inv unknown option": INV_ARGS + ["--colour", "red"],
    "unknown kind": ["prim", "nor", "--wn", "0.42", "--wp", "0.84", "--l", "0.15"],
}


@pytest.mark.parametrize("name", list(CLI_BAD))
def test_cli_refuses(name, tmp_path):
    out = tmp_path / "out"
    r = run_natep(CLI_BAD[name] + ["-o", str(out)], cwd=tmp_path)
    assert r.returncode == 2, r.stderr
    assert len(r.stderr.splitlines()) == 1, f"stderr is not one line:\n{r.stderr}"
    assert r.stdout == ""
    assert tree(tmp_path) == [], "something was written"


def test_cli_missing_out(tmp_path):
    r = run_natep(INV_ARGS, cwd=tmp_path)
    assert r.returncode == 2
    assert len(r.stderr.splitlines()) == 1, r.stderr
    assert "-o" in r.stderr
    assert tree(tmp_path) == []


def test_cli_limit_accepted(tmp_path):
    out = tmp_path / "out"
    r = run_natep(swap(swap(INV_ARGS, "--wn", "0.42"), "--fingers", "32") + ["-o", str(out)], cwd=tmp_path,
                  netlister=None)
    assert r.returncode == 0, r.stderr
    assert tree(out) == ["inv.gds", "inv.json", "inv.spice"]
    # auto takes Hdl21 where its venv runs, and says which netlister ran
    label = choose("auto").label
    assert r.stdout.splitlines() == [f"wrote {out / n}" for n in ("inv.gds", "inv.spice", "inv.json")] + [f"netlister: {label}"]


# single device
from natep.prim.mos import Mos  # noqa: E402
from natep.netlist import choose

MOS = dict(kind="nfet", w=1.0, l=0.15, fingers=2)
MOS_LIMITS = [
    ("w", 0.415, 0.42), ("l", 0.14, 0.15), ("w", 100.005, 100.0), ("l", 100.01, 100.0),
    ("l", 0.155, 0.16), ("fingers", 0, 1), ("fingers", 33, 32),
]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("key,bad,limit", MOS_LIMITS, ids=[f"{k}={b}" for k, b, _ in MOS_LIMITS])
def test_mos_limit(kind, key, bad, limit):
    msg = refused(Mos, **{**MOS, "kind": kind, key: bad})
    assert key in msg, f"the message does not name {key}: {msg}"
    cell = Mos(**{**MOS, "kind": kind, key: limit})
    cell.layout()
    assert cell.params()[key] == limit


def test_mos_kind_and_kit_refused():
    assert "xfet" in refused(Mos, **{**MOS, "kind": "xfet"})
    assert "nokit" in refused(Mos, **MOS, tech="nokit")


def test_mos_cli_refuses_narrow_w(tmp_path):
    out = tmp_path / "o"
    r = run_natep(["prim", "pfet", "--w", "0.415", "--l", "0.15", "--fingers", "1", "-o", str(out)], cwd=tmp_path)
    assert r.returncode == 2
    assert len(r.stderr.strip().splitlines()) == 1
    assert not out.exists()


# unit cells
UNIT_CELLS = {
    "inv_1": ["prim", "inv"],
    "nand2_1": ["prim", "nand"],
    "nand3_1": ["prim", "nand", "--inputs", "3"],
}


@pytest.mark.parametrize("unit", list(UNIT_CELLS))
def test_no_sizes_build_the_unit_cell(unit, cells, tmp_path):
    sized = tmp_path / "sized"
    bare = tmp_path / "bare"
    r = run_natep(["prim", *cells[unit], "--name", unit, "-o", str(sized)], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    r = run_natep([*UNIT_CELLS[unit], "--name", unit, "-o", str(bare)], cwd=tmp_path)
    print(f"{' '.join(UNIT_CELLS[unit])}:", r.stdout.splitlines()[0] if r.stdout else r.stderr)
    assert r.returncode == 0, r.stderr
    for ext in (".gds", ".spice", ".json"):
        assert (bare / f"{unit}{ext}").read_bytes() == (sized / f"{unit}{ext}").read_bytes(), ext


def test_unit_nand3_is_wider():
    assert Nand(inputs=3).params()["wn"] == 1.26
    assert Nand(inputs=2).params()["wn"] == 0.84
    assert Nand(inputs=3, wn=0.84).params()["wn"] == 0.84


def test_one_size_given_keeps_the_others(tmp_path):
    out = tmp_path / "out"
    r = run_natep(["prim", "inv", "--l", "1.0", "-o", str(out)], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    params = json.loads((out / "inv.json").read_text())["params"]
    assert params == {"wn": 0.42, "wp": 0.84, "l": 1.0, "fingers": 1}


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_single_device_asks_for_sizes(kind, tmp_path):
    r = run_natep(["prim", kind, "-o", str(tmp_path / "out")], cwd=tmp_path)
    assert r.returncode == 2
    assert len(r.stderr.splitlines()) == 1, r.stderr
    assert tree(tmp_path) == []
