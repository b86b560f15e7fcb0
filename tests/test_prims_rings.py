"""Guard rings and hand rows of the matched primitives."""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import make_variable, makefile_cells
from natep.check.rings import problems

ROOT = Path(__file__).resolve().parents[1]
EXPECT = ROOT / "tests" / "cases" / "rings" / "prims.toml"
FAULT = ROOT / "tests" / "faults" / "pair_gr_ring_deleted.patch"
USER_PAIR = "prim pair --w 4 --l 0.5 --m 4 --dummies 2 --ring -o build/pair"
USER_RING = "prim ring --around build/pair --kind p+ -o build/pair_gr"


def natep(root: Path, cwd: Path, *args):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(root)}
    return subprocess.run([sys.executable, "-m", "natep.cli", *args], cwd=cwd, env=env, capture_output=True, text=True)


def build(root: Path, folder: Path) -> dict[str, Path]:
    """Build every ringed primitive of the Makefile and the user's two lines with the natep at root."""
    lines = [["prim", *args, "--name", name, "-o", f"build/prims/{name}"]
             for name, args in makefile_cells().items() if "--ring" in args]
    lines += [USER_PAIR.split(), USER_RING.split()]
    out = {}
    for args in lines:
        print("natep " + " ".join(args))
        done = natep(root, folder, *args, "--netlister", "plain")
        assert done.returncode == 0, done.stderr
        name = Path(args[args.index("-o") + 1]).name
        out[name] = folder / args[args.index("-o") + 1] / f"{name}.gds"
    return out


@pytest.fixture(scope="module")
def ringed(tmp_path_factory):
    return build(ROOT, tmp_path_factory.mktemp("ringed"))


def test_user_lines_are_the_makefile_lines():
    assert make_variable("USER_PAIR") == USER_PAIR
    assert make_variable("USER_RING") == USER_RING


def test_every_ringed_cell_has_a_table(ringed):
    tables = tomllib.loads(EXPECT.read_text())["cell"]
    print(f"ringed cells: {', '.join(sorted(ringed))}")
    assert sorted(tables) == sorted(ringed)


@pytest.mark.parametrize("name", ["pair", "pair_gr", "pairp_w4_m4", "pair_w5_m8", "mirror", "centroid_w1_m8"])
def test_ringed_cell_passes(ringed, name):
    found, summary = problems(ringed[name], EXPECT)
    print(summary)
    assert found == []
    depth = 2 if name == "pair_gr" else 1
    assert f"in 1 x ({' inside '.join(['n+' if name.startswith('pairp') else 'p+'] * depth)})" in summary


def test_deleted_ring_found(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "natep", copy / "natep", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    for args in (USER_PAIR.split(), USER_RING.split()):
        done = natep(copy, copy, *args, "--netlister", "plain")
        assert done.returncode == 0, done.stderr
    found, _ = problems(copy / "build" / "pair_gr" / "pair_gr.gds", EXPECT)
    print("\n".join(found))
    assert len(found) == 1
    assert re.match(r"guard ring missing: pair: 10 MOS devices near .* lie in p\+ alone, p\+ inside p\+ expected",
                    found[0])


# Hand rows: the bounds are the estimate over and times 1.5, rounded inwards
def test_hand_rows_follow_the_estimates(kit_pelgrom):
    done = kit_pelgrom
    assert done.returncode == 0, done.stderr
    estimate = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    rows = {r["name"]: r for r in tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())["spec"]}
    for row, key in (("pair_sigma_pelgrom", "pair_sigma_uv"), ("mirror_sigma_hand", "mirror_sigma_pct")):
        low, high = estimate[key] / 1.5, estimate[key] * 1.5
        print(f"{row}: estimate {estimate[key]}, window {low:.5g} .. {high:.5g}")
        assert low <= rows[row]["min"] < low * 1.001
        assert high * 0.999 < rows[row]["max"] <= high
        assert rows[row]["samples"] == 30 and rows[row]["statistic"] == "sigma"
