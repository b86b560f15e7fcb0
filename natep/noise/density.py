"""Stage noise densities from .noise."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# White band of the stage densities: above the flicker corner of the short-L driver
# stages and below the gate effects that lift the density again past 10 GHz
WHITE_BAND = (1e8, 1e10)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OP_LINE = re.compile(rf"^stage\s+(\w+)\s+vm\s*=\s*({NUMBER})\s+im\s*=\s*({NUMBER})"
                     rf"\s+irise\s*=\s*({NUMBER})\s+ifall\s*=\s*({NUMBER})\s*$", re.I)


class NoiseError(Exception):
    """A .noise result that is missing or cannot be read."""


@dataclass(frozen=True)
class Spectrum:
    freq: np.ndarray        # Hz
    current: np.ndarray     # A/sqrt(Hz), the output noise referred to a current into the stage's output
    voltage: np.ndarray     # V/sqrt(Hz), at the stage's output

    def white(self, band: tuple[float, float] = WHITE_BAND) -> float:
        """Return the least current density over the white band, in A^2/Hz."""
        low, high = band
        if self.freq[0] > low or self.freq[-1] < high:
            raise NoiseError(f"the sweep {self.freq[0]:g} to {self.freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
        inside = (self.freq >= low) & (self.freq <= high)
        return float(np.min(self.current[inside] ** 2))


@dataclass(frozen=True)
class Bias:
    vm: float       # V, input and output together
    im: float       # A, through the stage at vm
    irise: float    # A, from the PMOS into an output at VDD/2, input low
    ifall: float    # A, from an output at VDD/2 into the NMOS, input high


def read_spectrum(path: str | Path) -> Spectrum:
    """Read wrdata's columns: frequency and inoise_spectrum, then frequency and onoise_spectrum."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise NoiseError(f"{path}: cannot read .noise result ({e.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path} line {number}: not four numbers: {line.strip()[:60]!r}") from None
        if len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise NoiseError(f"{path} line {number}: not four finite numbers: {line.strip()[:60]!r}")
        if values[0] != values[2]:
            raise NoiseError(f"{path} line {number}: the two frequency columns differ")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError(f"{path}: {len(rows)} rows, not a .noise sweep")
    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise from above 0 Hz")
    if np.any(data[:, 1] <= 0) or np.any(data[:, 3] <= 0):
        raise NoiseError(f"{path}: a noise density at or below zero")
    return Spectrum(freq, data[:, 1], data[:, 3])


def read_bias(path: str | Path, stages: list[str]) -> dict[str, Bias]:
    """Read the stage lines of noise_op.sp's operating points, one for each stage named."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise NoiseError(f"{path}: cannot read operating points ({e.strerror})") from None
    found: dict[str, Bias] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = OP_LINE.match(line.strip())
        if not match:
            raise NoiseError(f"{path} line {number}: not a stage line: {line.strip()[:60]!r}")
        name = match.group(1).lower()
        if name in found:
            raise NoiseError(f"{path} line {number}: stage {name} given twice")
        values = [float(match.group(index)) for index in range(2, 6)]
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise NoiseError(f"{path} line {number}: stage {name} has a value at or below zero")
        found[name] = Bias(*values)
    missing = [stage for stage in stages if stage not in found]
    if missing:
        raise NoiseError(f"{path}: no operating point for {', '.join(missing)}")
    return found
