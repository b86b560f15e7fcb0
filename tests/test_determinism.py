"""GDS determinism."""

from __future__ import annotations

import json
import subprocess
import sys

import pytest

from conftest import ROOT, makefile_cells, natep_env

# Build every cell in one process, with the netlister that make used for it
AGAIN = """\
import json, sys
from natep import cli, netlist
out, cells = sys.argv[1], json.loads(sys.argv[2])
chosen = {}
for name, (args, mode) in cells.items():
    print(f"building {name}", flush=True)
    cell = cli._cell(cli.parser().parse_args(["prim", *args, "--name", name, "-o", out]))
    chosen.setdefault(mode, netlist.choose(mode))
    cell.write(f"{out}/{name}", chosen[mode])
"""


@pytest.fixture(scope="module")
def rebuilt(cells, made_prims, tmp_path_factory):
    """Build every Makefile cell again in a process whose hash seed is fixed, and return its folder.

    make built its copies in processes of random hash seeds, so set order cannot leak into the
    drawing unnoticed.
    """
    folder = tmp_path_factory.mktemp("again")
    modes = {}
    for name in cells:
        label = json.loads((made_prims / name / f"{name}.json").read_text())["netlister"]
        modes[name] = (cells[name], "hdl21" if label.startswith("hdl21 ") else "plain")
    print(f"building {len(cells)} cells again with PYTHONHASHSEED=1")
    done = subprocess.run([sys.executable, "-c", AGAIN, str(folder), json.dumps(modes)], cwd=ROOT,
                          env=natep_env(PYTHONHASHSEED="1"), capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder


@pytest.mark.parametrize("name", list(makefile_cells()))
def test_same_gds_twice(name, made_prims, rebuilt):
    gds = [(folder / name / f"{name}.gds").read_bytes() for folder in (made_prims, rebuilt)]
    assert len(gds[0]) > 0
    assert gds[0] == gds[1], f"{name}: make and a second run gave different GDS bytes"
    for ext in (".spice", ".json"):
        assert (rebuilt / name / f"{name}{ext}").read_text() == (made_prims / name / f"{name}{ext}").read_text(), \
            f"{name}: make and a second run gave different {ext}"
