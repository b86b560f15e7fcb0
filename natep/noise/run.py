"""ngspice runs of the noise benches."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from natep.noise import density
from natep.noise.sources import STAGE_KINDS

BENCHES = Path(__file__).resolve().parents[2] / "benches" / "noc"

# ngspice only warns of a vector that is not there, and goes on with the rest
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"vector \S+ is not available|unable to open|undefined parameter|is not a valid .* line", re.I | re.M)


class RunError(Exception):
    """An ngspice run that failed or wrote an error."""


def ngspice(folder: Path, name: str, lines: list[str]) -> str:
    """Run one deck in its folder on one thread, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    bad = ERROR.search(text)
    if done.returncode or bad:
        why = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise RunError(f"ngspice {name}: {why}; see {log}")
    return text


def seeding(seed: int) -> str:
    """Return the control line that seeds the noise sources of the next run.

    The seed goes in as setseed just before tran, because ngspice keeps the first
    .option seed of a deck, and the sign-off header, included first, already sets one.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise RunError(f"noise seed {seed!r} is not a whole number from 1 up")
    return f"setseed {seed}"


def body(path: Path) -> list[str]:
    """Return a bench deck's lines after its title, without its .end."""
    try:
        lines = path.read_text().splitlines()[1:]
    except OSError as e:
        raise RunError(f"{path}: cannot read bench deck ({e.strerror})") from None
    return [line for line in lines if line.strip().lower() != ".end"]


def stage_noise(folder: Path, header: list[str], schematic: Path) -> tuple[dict[str, float], dict[str, density.Bias]]:
    """Run noise_op.sp and return each stage kind's white noise density (A^2/Hz) and operating point."""
    (folder / "noise_op.txt").unlink(missing_ok=True)
    ngspice(folder, "noise_op", ["* NOC stage noise", *header, f'.include "{schematic}"',
                                 *body(BENCHES / "noise_op.sp"), ".end"])
    kinds = list(STAGE_KINDS)
    bias = density.read_bias(folder / "noise_op.txt", kinds)
    densities = {kind: density.read_spectrum(folder / f"noise_{kind}").white() for kind in kinds}
    return densities, bias
