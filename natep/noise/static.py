"""Static case of the noise sources against .noise"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from natep.measure import raw as rawfile
from natep.noise import density
from natep.noise.run import BENCHES, body, ngspice, seeding
from natep.noise.sources import STAGE_KINDS, amplitude

TOLERANCE = 0.15

# Sample time of each corner, one for every source of a run so that the breakpoints
# coincide. At 25 ps the static case still holds, but the simulator's own floor at ff
# rose to 0.082 of the noisy figure, against 0.046 at 15 ps.
NT = {"tt": 20e-12, "ss": 20e-12, "ff": 20e-12}

# Samples of each output on the source grid, after a tenth as many to settle
COUNT = 100_000

# .noise reaches well past every stage's pole
SWEEP = "dec 20 1e5 1e12"


@dataclass(frozen=True)
class Case:
    kind: str
    expected: float     # V rms, white density through .noise's own transfer
    measured: float     # V rms of the transient over COUNT samples

    @property
    def ratio(self) -> float:
        return self.measured / self.expected

    @property
    def matches(self) -> bool:
        return within(self.ratio)


def within(ratio: float, tolerance: float = TOLERANCE) -> bool:
    """Tell whether a transient-to-.noise ratio is within the tolerance either way."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise density.NoiseError(f"ratio {ratio!r} is not a positive number")
    return abs(ratio - 1) <= tolerance


def expected_rms(spectrum: density.Spectrum, white: float, low: float) -> float:
    """Return the rms output of a white current density through .noise's transfer, from low up, in V."""
    impedance = spectrum.voltage / spectrum.current
    keep = spectrum.freq >= low
    if keep.sum() < 2:
        raise density.NoiseError(f"the sweep ends below {low:g} Hz")
    return math.sqrt(float(np.trapezoid(white * impedance[keep] ** 2, spectrum.freq[keep])))


def sampled_rms(raw: rawfile.Raw, node: str, nt: float, count: int) -> float:
    """Return the rms about the mean of a node on the source grid, over the last count samples."""
    settle = count // 10
    grid = np.arange(settle, settle + count) * nt
    if raw.time[-1] < grid[-1] * (1 - 1e-9):
        raise density.NoiseError(f"{raw.path}: the run ends at {raw.time[-1]:g} s, before sample {count}")
    values = np.interp(grid, raw.time, raw.vector(node))
    return float(np.std(values))


def run(folder: Path, header: list[str], schematic: Path, densities: dict[str, float], nt: float, seed: int,
        scale: float = 1.0, count: int = COUNT) -> list[Case]:
    """Run every stage kind's static case with NA = scale * sqrt(S / (2 NT)), the sources drawn from seed."""
    kinds = list(STAGE_KINDS)
    amplitudes = {kind: scale * amplitude(densities[kind], nt) for kind in kinds}
    stop = (count + count // 10) * nt
    control = [".control", "set num_threads=1"]
    for kind in kinds:
        control += [f"noise v(y_{kind}) iac_{kind} {SWEEP}", "setplot previous",
                    f"wrdata static_{kind} inoise_spectrum onoise_spectrum", "setplot const"]
    saved = " ".join(f"v(y_{kind})" for kind in kinds)
    control += [f"save {saved}", seeding(seed), f"tran {nt:g} {stop:g} 0 {nt:g}", f"write static.raw {saved}", ".endc"]
    ngspice(folder, "static", ["* NOC stage static case", *header, f'.include "{schematic}"',
                               f".param nt={nt:g} " + " ".join(f"na_{kind}={na:.6e}" for kind, na in amplitudes.items()),
                               *body(BENCHES / "noise_static.sp"), *control, ".end"])
    raw = rawfile.read(folder / "static.raw")
    low = 1 / (count * nt)
    cases = []
    for kind in kinds:
        spectrum = density.read_spectrum(folder / f"static_{kind}")
        cases.append(Case(kind, expected_rms(spectrum, densities[kind], low),
                          sampled_rms(raw, f"v(y_{kind})", nt, count)))
    return cases

