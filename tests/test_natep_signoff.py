"""natep signoff on a copy of the project"""

from __future__ import annotations

import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, natep_env, run_natep
from natep.cli import BLOCK_NAME, known_configurations

BROKEN = "generator broken on purpose by test_natep_signoff"


def script(path: Path, text: str) -> None:
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    shutil.copy2(ROOT / "Makefile", copy)
    shutil.copy2(ROOT / "pyproject.toml", copy)
    shutil.copytree(ROOT / "natep", copy / "natep", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", copy / "signoff")

    # The real .venv is an editable install of this checkout; give the copy a stand-in
    # that runs the copy's natep, and a fake signoff that leaves a marker.
    bin_ = copy / ".venv" / "bin"
    bin_.mkdir(parents=True)
    script(bin_ / "natep", f'#!/bin/sh\nPYTHONPATH="{copy}" exec "{sys.executable}" -m natep.cli "$@"\n')
    script(bin_ / "python", f'#!/bin/sh\nPYTHONPATH="{copy}" exec "{sys.executable}" "$@"\n')
    # touch the stamp after copying pyproject.toml, so make keeps this venv
    (copy / ".venv" / ".stamp").touch()
    fake = tmp_path / "fakebin"
    fake.mkdir()
    marker = tmp_path / "signoff-ran"
    script(fake / "signoff", f'#!/bin/sh\necho "$@" > "{marker}"\necho "SIGNOFF PASS"\nexit 3\n')
    # Name an interpreter that is not there, so that the copy's make gives up on the Hdl21 venv
    # at once and builds with the plain netlister, in place of installing Hdl21 from PyPI
    env = natep_env(copy, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}",
                    HDL21_PYTHON=str(tmp_path / "no-python"))
    return copy, env, marker


# Each generator broken in the copy: its file, the class and method replaced, and the files
# of the broken cells, which must not be left behind
BROKEN_GENERATORS = {
    "prims": ("natep/prim/inverter.py", "Inverter", "layout", "build/prims", "inv_*"),
    "noc": ("natep/blocks/noc.py", "Noc", "circuit", "build/noc", "*"),
}


def break_generator(copy: Path, block: str) -> None:
    source, cls, method = BROKEN_GENERATORS[block][:3]
    with open(copy / source, "a") as f:
        f.write(f"\n\ndef _broken(self):\n    raise RuntimeError({BROKEN!r})\n\n\n{cls}.{method} = _broken\n")


@pytest.mark.parametrize("block", sorted(BROKEN_GENERATORS))
def test_failing_make_stops_before_signoff(project, block):
    copy, env, marker = project
    break_generator(copy, block)
    r = run_natep(["signoff", block], cwd=copy, env=env, timeout=120)
    print(f"natep signoff {block}:", r.stderr.strip().splitlines()[-1])
    assert r.returncode != 0
    assert BROKEN in r.stderr, "make failed for another reason than the broken generator:\n" + r.stderr
    assert not marker.exists(), "signoff ran although make failed"
    ours = [l for l in r.stderr.splitlines() if l.startswith("natep")]
    assert len(ours) == 1, f"natep printed {len(ours)} lines:\n{r.stderr}"
    assert r.stderr.splitlines()[-1] == ours[0], "the last line is not natep's own"
    assert block in ours[0], f"the line does not name the target: {ours[0]}"
    # Expect no file of the broken cells. Cells of the unbroken generators may stand
    # complete beside them, because make built them first.
    folder, pattern = BROKEN_GENERATORS[block][3:]
    left = [p for p in (copy / folder).rglob(pattern) if p.is_file()] if (copy / folder).exists() else []
    assert left == [], f"files left by the failed build: {left}"
    # compare with make's own status
    made = subprocess.run(["make", block], cwd=copy, env=env, capture_output=True, text=True, timeout=120)
    assert made.returncode != 0
    assert r.returncode == made.returncode


def test_configuration_without_make_target_stops_before_signoff(project):
    copy, env, marker = project
    (copy / "signoff" / "orphan.toml").write_text("")
    r = run_natep(["signoff", "orphan"], cwd=copy, env=env)
    assert r.returncode != 0
    assert not marker.exists()
    assert "orphan" in r.stderr.splitlines()[-1]


@pytest.mark.parametrize("block", ["nokit", "prims_crossings", "prims-crossings", "nosuchblock"])
def test_unknown_configuration_refused(project, block):
    copy, env, marker = project
    (copy / "signoff" / "prims-crossings.toml").write_text("")
    r = run_natep(["signoff", block], cwd=copy, env=env)
    print(f"natep signoff {block}:", r.stderr.strip())
    assert r.returncode == 2
    assert r.stdout == ""
    assert len(r.stderr.splitlines()) == 1, r.stderr
    assert not marker.exists()
    assert not (copy / "build").exists(), "make ran"
    if BLOCK_NAME.fullmatch(block):
        known = known_configurations(copy)
        assert "prims" in known
        assert r.stderr.strip().endswith("known: " + ", ".join(known)), r.stderr


def test_known_configurations_listed(tmp_path):
    assert known_configurations(tmp_path) == []
    (tmp_path / "signoff").mkdir()
    for name in ("prims.toml", "prims.limits.toml", "prims-crossings.toml", "noc.toml", "pending"):
        (tmp_path / "signoff" / name).write_text("")
    assert known_configurations(tmp_path) == ["noc", "prims"]


def test_good_make_replaces_itself_with_signoff(project):
    copy, env, marker = project
    with open(copy / "Makefile", "a") as f:
        f.write("\nquick:\n\t@echo made quick\n")
    (copy / "signoff" / "quick.toml").write_text("")
    r = run_natep(["signoff", "quick"], cwd=copy, env=env)
    assert marker.read_text().split() == ["run", "signoff/quick.toml"]
    # expect the fake signoff's status and last line, as after an exec
    assert r.returncode == 3
    assert r.stdout.splitlines()[-1] == "SIGNOFF PASS"


def test_bad_block_name_refused(project):
    copy, env, marker = project
    r = run_natep(["signoff", "-f/etc/passwd"], cwd=copy, env=env)
    assert r.returncode == 2
    assert len(r.stderr.splitlines()) == 1
    assert not marker.exists()

