"""`natep signoff BLOCK` on a copy of the project: a failing make stops it before signoff; a good make execs signoff."""

from __future__ import annotations

import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, natep_env, run_natep

BROKEN = "generator broken on purpose by test_natep_signoff"


def script(path: Path, text: str) -> None:
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)


@pytest.fixture
def project(tmp_path):
    """A copy with Makefile, natep/ and pyproject.toml, a stand-in .venv that runs the copy's natep,
    and a fake `signoff` first on PATH that leaves a marker when it runs."""
    copy = tmp_path / "project"
    copy.mkdir()
    shutil.copy2(ROOT / "Makefile", copy)
    shutil.copy2(ROOT / "pyproject.toml", copy)
    shutil.copytree(ROOT / "natep", copy / "natep", ignore=shutil.ignore_patterns("__pycache__"))
    # the real .venv would run /work's natep (an editable install); this one runs the copy's
    bin_ = copy / ".venv" / "bin"
    bin_.mkdir(parents=True)
    script(bin_ / "natep", f'#!/bin/sh\nPYTHONPATH="{copy}" exec "{sys.executable}" -m natep.cli "$@"\n')
    script(bin_ / "python", f'#!/bin/sh\nPYTHONPATH="{copy}" exec "{sys.executable}" "$@"\n')
    (copy / ".venv" / ".stamp").touch()  # newer than the copied pyproject.toml, so make keeps this venv
    fake = tmp_path / "fakebin"
    fake.mkdir()
    marker = tmp_path / "signoff-ran"
    script(fake / "signoff", f'#!/bin/sh\necho "$@" > "{marker}"\necho "SIGNOFF PASS"\nexit 3\n')
    env = natep_env(copy, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}")
    return copy, env, marker


def break_inverter(copy: Path) -> None:
    with open(copy / "natep" / "prim" / "inverter.py", "a") as f:
        f.write(f"\n\ndef _broken(self):\n    raise RuntimeError({BROKEN!r})\n\n\nInverter.layout = _broken\n")


def test_failing_make_stops_before_signoff(project):
    copy, env, marker = project
    break_inverter(copy)
    r = run_natep(["signoff", "prims"], cwd=copy, env=env, timeout=120)
    assert r.returncode != 0
    assert BROKEN in r.stderr, "make failed for another reason than the broken generator:\n" + r.stderr
    assert not marker.exists(), "signoff ran although make failed"
    ours = [l for l in r.stderr.splitlines() if l.startswith("natep")]
    assert len(ours) == 1, f"natep printed {len(ours)} lines:\n{r.stderr}"
    assert r.stderr.splitlines()[-1] == ours[0], "the last line is not natep's own"
    assert "prims" in ours[0], f"the line does not name the target: {ours[0]}"
    # no half-written cell: .DELETE_ON_ERROR and the temporary names leave no file of the failed cell
    # (cells drawn by other, unbroken generators may stand complete beside them)
    left = [p for p in (copy / "build").rglob("inv_*") if p.is_file()] if (copy / "build").exists() else []
    assert left == [], f"files left by the failed build: {left}"
    # natep's status is make's own
    made = subprocess.run(["make", "prims"], cwd=copy, env=env, capture_output=True, text=True, timeout=120)
    assert made.returncode != 0
    assert r.returncode == made.returncode


def test_unknown_target_stops_before_signoff(project):
    copy, env, marker = project
    r = run_natep(["signoff", "nosuchblock"], cwd=copy, env=env)
    assert r.returncode != 0
    assert not marker.exists()
    assert "nosuchblock" in r.stderr.splitlines()[-1]


def test_good_make_replaces_itself_with_signoff(project):
    copy, env, marker = project
    with open(copy / "Makefile", "a") as f:
        f.write("\nquick:\n\t@echo made quick\n")
    r = run_natep(["signoff", "quick"], cwd=copy, env=env)
    assert marker.read_text().split() == ["run", "signoff/quick.toml"]
    # exec: the fake signoff's status and last line are the command's
    assert r.returncode == 3
    assert r.stdout.splitlines()[-1] == "SIGNOFF PASS"


def test_bad_block_name_refused(project):
    copy, env, marker = project
    r = run_natep(["signoff", "-f/etc/passwd"], cwd=copy, env=env)
    assert r.returncode == 2
    assert len(r.stderr.splitlines()) == 1
    assert not marker.exists()
