"""Shared test helpers."""

from __future__ import annotations

import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def makefile_cells() -> dict[str, list[str]]:
    """Read each cell's natep prim arguments from the Makefile, so tests build what make builds."""
    text = (ROOT / "Makefile").read_text()
    names = re.search(r"^PRIMS\s*:=\s*(.+)$", text, re.M).group(1).split()
    cells = {}
    for n in names:
        m = re.search(rf"^ARGS_{re.escape(n)}\s*:=\s*(.+)$", text, re.M)
        assert m, f"Makefile lists {n} in PRIMS but gives no ARGS_{n}"
        cells[n] = shlex.split(m.group(1))
    return cells


def natep_env(pythonpath: Path = ROOT, **extra) -> dict[str, str]:
    env = dict(os.environ)
    # Put the natep under test ahead of any installed copy
    env["PYTHONPATH"] = os.pathsep.join([str(pythonpath)] + [p for p in [env.get("PYTHONPATH")] if p])
    env.update(extra)
    return env


def run_natep(args: list[str], cwd: Path, env: dict | None = None, timeout: float = 60) -> subprocess.CompletedProcess:
    """Run the natep command as a user does."""
    return subprocess.run(
        [sys.executable, "-m", "natep.cli", *args],
        cwd=cwd, env=env or natep_env(), capture_output=True, text=True, timeout=timeout,
    )


def tree(folder: Path) -> list[str]:
    """Return every path under folder, relative and sorted."""
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*"))


@pytest.fixture(scope="session")
def cells() -> dict[str, list[str]]:
    return makefile_cells()
