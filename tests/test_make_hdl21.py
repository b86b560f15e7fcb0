"""make without Hdl21"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT, make_variable, makefile_cells, natep_env
from natep.netlist import NetlisterError, choose, hdl21

MAKE_TIMEOUT = 300
REASON_LINE = ".venv-hdl21 not made, so the cells use the plain netlister: "
PYTHON313 = Path("/usr/bin/python3.13")


def script(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(0o755)


def make_env(copy: Path, **extra) -> dict[str, str]:
    env = natep_env(copy)

    # Keep the make that runs these tests, and the user's own choices, out of the copy
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "HDL21_PYTHON", hdl21.VENV_VARIABLE):
        env.pop(name, None)
    env.update(extra)
    return env


@pytest.fixture
def project(tmp_path) -> Path:
    """Return a copy of the project whose .venv is a stand-in that runs the copy's natep."""
    copy = tmp_path / "project"
    copy.mkdir()
    shutil.copy2(ROOT / "Makefile", copy)
    shutil.copy2(ROOT / "pyproject.toml", copy)
    shutil.copytree(ROOT / "natep", copy / "natep", ignore=shutil.ignore_patterns("__pycache__"))
    script(copy / ".venv" / "bin" / "natep", f'#!/bin/sh\nPYTHONPATH="{copy}" exec "{sys.executable}" -m natep.cli "$@"\n')
    script(copy / ".venv" / "bin" / "python", f'#!/bin/sh\nPYTHONPATH="{copy}" exec "{sys.executable}" "$@"\n')

    # Touch the stamp after copying pyproject.toml, so that make keeps this venv
    (copy / ".venv" / ".stamp").touch()
    return copy


def targets() -> list[str]:
    sizes = re.search(r"^NOC_SIZES\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    # The user's two lines build pair and pair_gr in folders of their own
    cells = [f"build/prims/{name}/{name}" for name in makefile_cells()]
    cells += [f"build/{name}/{name}" for name in ["noc", *sizes, "pair", "pair_gr"]]
    return sorted(f"{cell}{ext}" for cell in cells for ext in (".gds", ".spice", ".json"))


def run_make(copy: Path, *args: str) -> subprocess.CompletedProcess:
    print(f"running make {' '.join(args)} in {copy}", flush=True)
    begun = time.monotonic()
    done = subprocess.run(["make", *args], cwd=copy, env=make_env(copy), capture_output=True, text=True,
                          timeout=MAKE_TIMEOUT)
    print(f"make exited with status {done.returncode} after {time.monotonic() - begun:.1f} s")
    return done


# Falling back to the plain netlister

FALLBACKS = {
    "python3.13": (f"HDL21_PYTHON={PYTHON313}", rf"HDL21_PYTHON={re.escape(str(PYTHON313))}: .*different python.*"),
    "missing": ("HDL21_PYTHON=/no/such", r"HDL21_PYTHON=/no/such: not found"),
}


@pytest.mark.parametrize("case", list(FALLBACKS))
def test_make_falls_back_to_plain(case, project):
    assignment, expected = FALLBACKS[case]
    if case == "python3.13":
        assert PYTHON313.exists(), f"{PYTHON313} is not on this machine"
    done = run_make(project, assignment)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    # Check the one reason line and the reason file
    said = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith(REASON_LINE)]
    print("\n".join(said))
    assert len(said) == 1, f"make printed {len(said)} reason lines"
    reason = said[0][len(REASON_LINE):]
    assert re.fullmatch(expected, reason, re.I), reason
    venv = project / ".venv-hdl21"
    assert (venv / "reason").read_text() == reason + "\n"
    assert not (venv / ".stamp").exists() and not (venv / "bin").exists()

    # Check every file and the netlister that each JSON records
    build = project / "build"
    assert sorted(str(path.relative_to(project)) for path in build.rglob("*") if path.is_file()) == targets()
    for path in build.rglob("*"):
        assert not path.is_file() or path.stat().st_size > 0, f"{path} is empty"
    for path in sorted(build.rglob("*.json")):
        assert json.loads(path.read_text())["netlister"] == f"plain (hdl21 unavailable: {reason})", path

    # Expect the next make to try the venv again
    again = run_make(project, "-n", assignment)
    assert again.returncode == 0, again.stderr
    assert "rm -rf .venv-hdl21" in again.stdout.splitlines()


def test_stamped_venv_that_breaks_stops_make(project):
    script(project / ".venv-hdl21" / "bin" / "python", "#!/bin/sh\nexit 1\n")
    (project / ".venv-hdl21" / ".stamp").touch()
    planned = run_make(project, "-n")
    assert planned.returncode == 0, planned.stderr
    assert "rm -rf .venv-hdl21" not in planned.stdout.splitlines()
    assert "--netlister auto" not in planned.stdout and "--netlister hdl21" in planned.stdout

    done = run_make(project)
    print(done.stderr.strip().splitlines()[0] if done.stderr.strip() else "make wrote nothing on stderr")
    assert done.returncode != 0
    assert not any(line.startswith(REASON_LINE) for line in done.stderr.splitlines())
    assert list((project / "build").rglob("*.json")) == []


# Choosing the interpreter of the venv

# Each stand-in prints the version that the Makefile asks for, or fails like a pyenv shim
# of a version that is not selected.
CHOICES = {
    "python3 supported": ({"python3": "3.11", "python3.12": None, "python3.11": "3.11"}, [], "python3"),
    "python3 too new, 3.12 on PATH": ({"python3": "3.13", "python3.12": "3.12", "python3.11": "3.11"}, [], "python3.12"),
    "python3 too new, 3.11 on PATH": ({"python3": "3.13", "python3.12": None, "python3.11": "3.11"}, [], "python3.11"),
    "nothing supported": ({"python3": "3.13", "python3.12": None, "python3.11": None}, [], "python3"),
    "HDL21_PYTHON given": ({"python3": "3.13", "python3.12": "3.12", "python3.11": "3.11"},
                           [f"HDL21_PYTHON={PYTHON313}"], str(PYTHON313)),
}


@pytest.mark.parametrize("case", list(CHOICES))
def test_interpreter_choice(case, tmp_path):
    versions, assignments, expected = CHOICES[case]
    shutil.copy2(ROOT / "Makefile", tmp_path)
    fake = tmp_path / "fakebin"
    for name, version in versions.items():
        script(fake / name, f"#!/bin/sh\necho {version}\n" if version else "#!/bin/sh\nexit 127\n")
    env = make_env(tmp_path, PATH=f"{fake}{os.pathsep}/usr/bin{os.pathsep}/bin")

    chosen = make_variable("HDL21_PYTHON", *assignments, cwd=tmp_path, env=env)
    print(f"{case}: HDL21_PYTHON is {chosen}")
    assert chosen == expected

    # Check the recipe that make would run
    planned = subprocess.run(["make", "-n", *assignments, ".venv-hdl21/.stamp"], cwd=tmp_path, env=env,
                             capture_output=True, text=True, timeout=60)
    assert planned.returncode == 0, planned.stderr
    assert f"python='{expected}';" in planned.stdout, planned.stdout


# natep's reading of the reason

@pytest.mark.parametrize("text, reason", [
    ("HDL21_PYTHON=/no/such: not found\nsecond line\n", "HDL21_PYTHON=/no/such: not found"),
    ("", None),
])
def test_reason_file_read(text, reason, tmp_path, monkeypatch):
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / hdl21.REASON_FILE).write_text(text)
    monkeypatch.setenv(hdl21.VENV_VARIABLE, str(venv))
    with pytest.raises(NetlisterError) as error:
        choose("hdl21")
    print(f"reason file {text!r}: {error.value}")
    if reason is None:
        assert str(error.value).startswith(f"no Hdl21 venv at {venv}")
    else:
        assert str(error.value) == reason
    assert choose("auto").label == f"plain (hdl21 unavailable: {error.value})"
