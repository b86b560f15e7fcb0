"""Hdl21 netlister."""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

import natep
from natep.circuit import Subckt
from natep.netlist import NetlisterError

# natep's own root, so that the emitter runs the natep that called it
NATEP_ROOT = Path(natep.__file__).resolve().parents[1]
DEFAULT_VENV = NATEP_ROOT / ".venv-hdl21"
VENV_VARIABLE = "NATEP_HDL21_VENV"

# make leaves this file in place of a venv that it could not make, with the reason in one line
REASON_FILE = "reason"

# The emitter takes about 1 s for a cell, so this limit only stops a hung one.
TIMEOUT_S = 300


def venv() -> Path:
    return Path(os.environ.get(VENV_VARIABLE) or DEFAULT_VENV)


def _run(args: list[str], stdin: str = "") -> str:
    """Run the emitter in the venv and return its output, raising NetlisterError on any failure."""
    python = venv() / "bin" / "python"
    if not python.exists():
        raise NetlisterError(_missing_reason())

    # Give the emitter this natep alone. It starts in NATEP_ROOT too, because python -m puts
    # its folder ahead of PYTHONPATH, where another natep could stand.
    env = {key: value for key, value in os.environ.items() if not key.startswith("PYTHON")}
    env["PYTHONPATH"] = str(NATEP_ROOT)
    try:
        run = subprocess.run([str(python), "-m", "natep.netlist.hdl21_emit", *args], input=stdin, env=env,
                             cwd=NATEP_ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NetlisterError(f"the Hdl21 emitter ran past {TIMEOUT_S} s") from None
    except OSError as error:
        raise NetlisterError(f"cannot run {python}: {error.strerror or error}") from None

    if run.returncode != 0:
        lines = [line for line in run.stderr.splitlines() if line.strip()]
        reason = lines[-1].strip() if lines else "no message"
        raise NetlisterError(f"the Hdl21 emitter exited with status {run.returncode}: {reason}")
    if not run.stdout.strip():
        raise NetlisterError("the Hdl21 emitter wrote nothing")
    return run.stdout


def _missing_reason() -> str:
    """Return why the venv has no python, from make's reason file where it left one."""
    try:
        lines = (venv() / REASON_FILE).read_text(errors="replace").splitlines()
    except OSError:
        lines = []
    if lines and lines[0].strip():
        return lines[0].strip()
    return f"no Hdl21 venv at {venv()} (make it with make .venv-hdl21/.stamp)"


def versions() -> str:
    """Return the versions of hdl21 and sky130-hdl21 in the venv, which must import both."""
    return _run(["--versions"]).strip()


def netlist(top: Subckt, tech=None) -> str:
    if tech is not None and tech.NAME != "sky130":
        raise NetlisterError(f"the Hdl21 netlister knows only sky130, not {tech.NAME}")
    return _run([], top.to_json())
