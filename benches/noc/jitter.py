"""NOC jitter bench."""

from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# Import the working copy's natep, since signoff runs this from the project's root
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from natep.blocks.noc import Noc  # noqa: E402
from natep.measure import raw as rawfile  # noqa: E402
from natep.measure.tran import MeasureError  # noqa: E402
from natep.noise import density, jitter, run, sources, static  # noqa: E402

CELL = "noc"
BLOCK = ROOT / "build" / "noc"
HERE = Path(__file__).resolve().parent

# EN rises at 20 ns and ENS at 75 ns; two settling periods follow
T_START = 175e-9
PERIOD = 50e-9
PERIODS = 24
FLOOR_PERIODS = 3
TAIL = 5e-9


class BenchError(Exception):
    """A bench input that stops the run."""


def environment() -> dict[str, str]:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: signoff runs this bench")
    return {name: os.environ[name] for name in names}


def main() -> int:
    parser = argparse.ArgumentParser(description="NOC jitter at the corner that signoff sets")
    parser.add_argument("--seeds", required=True, help="noise seed of each corner, such as tt=11,ss=12,ff=13")
    args = parser.parse_args()
    seeds = sources.parse_seeds(args.seeds)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    header = f'.include "{env["SIGNOFF_HEADER"]}"'
    if corner not in static.NT:
        raise BenchError(f"corner {corner} has no noise sample time; the static case gives one for {', '.join(static.NT)}")
    if corner not in seeds:
        raise BenchError(f"corner {corner} has no noise seed; --seeds gives one for {', '.join(seeds)}")
    nt = static.NT[corner]
    seed = seeds[corner]

    # Find the stage nets of the block as built
    params = json.loads((BLOCK / "noc.json").read_text())["params"]
    block = Noc(name=CELL, **params)
    nets = sources.stage_nets(block)
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    sources.find_nets(netlist, CELL, list(nets))

    # Size the sources from .noise at this corner, on the block's own stage cells
    print(f"jitter {corner}: .noise of each stage kind at its switching point", flush=True)
    densities, bias = run.stage_noise(folder / "noise_op", [header], BLOCK / "noc.spice")
    kinds = list(sources.STAGE_KINDS)
    amplitudes = {kind: sources.amplitude(densities[kind], nt) for kind in kinds}
    for kind in kinds:
        print(f"noise_{kind}_a2hz = {densities[kind]:.4e}")
        print(f"noise_{kind}_na = {amplitudes[kind] * 1e9:.4f}")
    kind, most = sources.largest(amplitudes)
    print(f"jitter {corner}: largest noise amplitude {most * 1e9:.3f} nA on the {kind} stages, NT {nt * 1e12:g} ps, seed {seed}")

    # Write noisy and quiet copies of the netlist, with the same sample times
    noisy = sources.with_sources(netlist, CELL, {net: amplitudes[nets[net]] for net in nets}, nt)
    quiet = sources.with_sources(netlist, CELL, {net: 0.0 for net in nets}, nt)
    (folder / "noisy.spice").write_text(noisy)
    (folder / "quiet.spice").write_text(quiet)

    # Run both transients; the quiet one also keeps the stage nets
    deck = run.body(HERE / "jitter.sp")
    runs = {"noisy": (PERIODS, "noisy.spice", ["v(clk)", "v(clkb)"]),
            "quiet": (FLOOR_PERIODS, "quiet.spice",
                      ["v(clk)", "v(clkb)", *(f"v(xdut.{net.lower()})" for net in nets if net not in ("CLK", "CLKB"))])}
    figures = {}
    waves = {}
    for name, (periods, cells, saved) in runs.items():
        stop = T_START + periods * PERIOD + TAIL
        print(f"jitter {corner}: {name} transient to {stop * 1e9:g} ns", flush=True)
        run.ngspice(folder, name, [f"* NOC jitter, {name}", header, f'.include "{folder / cells}"', *deck,
                               ".control", "set num_threads=1", f"save {' '.join(saved)}", run.seeding(seed),
                               f"tran {nt:g} {stop:g} 0 {nt:g}", f"write {name}.raw {' '.join(saved)}", ".endc", ".end"])
        waves[name] = rawfile.read(folder / f"{name}.raw")
        figures[name] = {gap: jitter.spread(values) for gap, values in
                         jitter.gaps(waves[name], T_START, periods, vdd).items()}

    # Estimate by hand from the quiet run's transition times
    spans = {}
    estimates = {}
    for gap, (falling, rising) in jitter.paths(block).items():
        for edge in falling + rising:
            node = edge.net.lower() if edge.net in ("CLK", "CLKB") else f"xdut.{edge.net.lower()}"
            spans[(edge.net, edge.edge)] = jitter.transition(waves["quiet"], f"v({node})", edge.edge, vdd, T_START)
        estimates[gap] = jitter.hand_estimate(falling + rising, densities, bias, spans)

    for gap in ("gap_clk_clkb", "gap_clkb_clk"):
        print(f"{gap}_rms = {figures['noisy'][gap] * 1e12:.4f}")
        print(f"{gap}_floor = {figures['quiet'][gap] * 1e12:.4f}")
        print(f"{gap}_hand = {estimates[gap] * 1e12:.4f}")
    print(f"periods = {PERIODS}")
    print(f"nt_ps = {nt * 1e12:g}")
    print(f"seed = {seed}")
    print(f"floor_ratio = {jitter.floor_ratio(figures['noisy'], figures['quiet']):.4f}")
    print(f"hand_ratio = {jitter.hand_ratio(figures['noisy'], estimates):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, run.RunError, density.NoiseError, MeasureError, rawfile.RawError, OSError, KeyError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
