"""Static case of the noise source sizing"""

from __future__ import annotations

import math
import os
import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, without_legacy
from natep.blocks.noc import Noc
from natep.measure.raw import Raw
from natep.netlist import plain
from natep.noise import run, static
from natep.noise.density import NoiseError, Spectrum
from natep.noise.sources import STAGE_KINDS, parse_seeds
from natep.sim import config as simconfig
from natep.sim import deck as simdeck

CORNERS = {corner.name: corner for corner in simconfig.load(ROOT, "noc").corners}


def jitter_seeds() -> dict[str, int]:
    """Return the noise seed of each corner, as the jitter bench of the sign-off gets it."""
    benches = tomllib.loads((ROOT / "signoff" / "noc.toml").read_text())["bench"]
    words = shlex.split(next(bench["command"] for bench in benches if bench["name"] == "jitter"))
    return parse_seeds(words[words.index("--seeds") + 1])


SEEDS = jitter_seeds()

# Samples of the two tests that need no accuracy of the ratio: repeating it, and missing it twofold
SHORT = static.COUNT // 20


def prepare(folder: Path, corner: str) -> tuple[list[str], Path]:
    """Write the start-up file and the block's schematic, and return a corner's header."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(simdeck.spiceinit(ROOT))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    schematic = folder / "noc.spice"
    schematic.write_text(plain.netlist(Noc().circuit()))
    return without_legacy(simdeck.header(CORNERS[corner])), schematic


@pytest.fixture(scope="module")
def densities(tmp_path_factory):
    found = {}
    for corner in CORNERS:
        folder = tmp_path_factory.mktemp(f"noise_op_{corner}")
        header, schematic = prepare(folder, corner)
        print(f"{corner}: .noise of every stage kind at its switching point")
        found[corner] = run.stage_noise(folder, header, schematic)[0]
    return found


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_stage_kind_matches_noise(tmp_path, densities, corner):
    nt, seed = static.NT[corner], SEEDS[corner]
    header, schematic = prepare(tmp_path, corner)
    cases = static.run(tmp_path, header, schematic, densities[corner], nt, seed)
    for case in cases:
        print(f"{corner} NT {nt * 1e12:g} ps seed {seed} {case.kind}: transient {case.measured * 1e3:.4f} mV rms, "
              f".noise {case.expected * 1e3:.4f} mV rms, ratio {case.ratio:.3f}")
    assert [case.kind for case in cases] == list(STAGE_KINDS)
    assert all(case.matches for case in cases)


def test_the_same_seed_gives_the_same_ratios(tmp_path, densities):
    header, schematic = prepare(tmp_path, "tt")
    ratios = []
    for _ in range(2):
        cases = static.run(tmp_path, header, schematic, densities["tt"], static.NT["tt"], SEEDS["tt"],
                           count=SHORT)
        ratios.append([case.ratio for case in cases])
        print(f"tt seed {SEEDS['tt']}: " + "  ".join(f"{case.kind} {case.ratio:.6f}" for case in cases))
    assert ratios[0] == ratios[1]


def test_twice_the_amplitude_fails(tmp_path, densities):
    header, schematic = prepare(tmp_path, "tt")
    cases = static.run(tmp_path, header, schematic, densities["tt"], static.NT["tt"], SEEDS["tt"], scale=2.0,
                       count=SHORT)
    for case in cases:
        print(f"tt, NA twice too large, {case.kind}: ratio {case.ratio:.3f}")
    assert not any(case.matches for case in cases)


@pytest.mark.parametrize("ratio, matches", [(0.851, True), (0.849, False), (1.149, True), (1.151, False), (1.0, True)])
def test_tolerance_edges(ratio, matches):
    assert static.within(ratio) is matches


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf])
def test_nonsense_ratio_fails(ratio):
    with pytest.raises(NoiseError):
        static.within(ratio)


def test_expected_rms_of_an_rc_node_by_hand():
    print("white current S into g || C gives S / (4 g C) of voltage variance")
    g, c, white = 1e-3, 50e-15, 1e-24
    freq = np.logspace(3, 13, 2001)
    impedance = 1 / np.abs(g + 2j * np.pi * freq * c)
    spectrum = Spectrum(freq, np.full_like(freq, 1e-12), 1e-12 * impedance)
    assert static.expected_rms(spectrum, white, 1e3) == pytest.approx(math.sqrt(white / (4 * g * c)), rel=2e-3)


def test_sweep_below_the_record_fails():
    freq = np.logspace(3, 6, 31)
    spectrum = Spectrum(freq, np.full_like(freq, 1e-12), np.full_like(freq, 1e-9))
    with pytest.raises(NoiseError, match="ends below"):
        static.expected_rms(spectrum, 1e-24, 1e7)


def test_short_transient_fails():
    time = np.linspace(0, 1e-9, 101)
    raw = Raw(Path("short.raw"), "Transient Analysis", ("time", "v(y_nand)"), np.column_stack([time, np.sin(time * 1e10)]))
    with pytest.raises(NoiseError, match="before sample"):
        static.sampled_rms(raw, "v(y_nand)", 20e-12, 100)
    assert static.sampled_rms(raw, "v(y_nand)", 1e-12, 800) > 0
