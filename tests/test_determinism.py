"""GDS determinism."""

from __future__ import annotations

import pytest

from conftest import makefile_cells, natep_env, run_natep


@pytest.mark.parametrize("name", list(makefile_cells()))
def test_same_gds_twice(name, cells, tmp_path):
    gds = []
    # Run two processes with different hash seeds, so that set order cannot leak into the drawing.
    for run, seed in (("a", "1"), ("b", "2")):
        out = tmp_path / run
        r = run_natep(["prim", *cells[name], "--name", name, "-o", str(out)], cwd=tmp_path,
                      env=natep_env(PYTHONHASHSEED=seed))
        assert r.returncode == 0, r.stderr
        gds.append((out / f"{name}.gds").read_bytes())
        assert (out / f"{name}.spice").read_text() == (tmp_path / "a" / f"{name}.spice").read_text()
    assert len(gds[0]) > 0
    assert gds[0] == gds[1], f"{name}: two runs gave different GDS bytes"
