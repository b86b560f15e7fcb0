"""The natep sim command"""

from __future__ import annotations

import math
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from natep.sim import cost, deck, extracted, report
from natep.sim.config import Config, SimError, load
from natep.sim.run import EXTRACTED_SECONDS_PER_RUN_LIMIT, SECONDS_PER_RUN_LIMIT, Job, Progress, run_job, stop_all

EXIT_USAGE = 2


def split_list(text: str, what: str) -> list[str]:
    items = [item.strip() for item in text.split(",")]
    if not text.strip() or any(not item for item in items):
        raise SimError(f"{what} {text!r} must be a comma-separated list with no empty item")
    if len(set(items)) != len(items):
        raise SimError(f"{what} {text!r} names an item twice")
    return items


def parse_temps(text: str) -> list[float]:
    temps = []
    for item in split_list(text, "--temps"):
        try:
            value = float(item)
        except ValueError:
            raise SimError(f"--temps: {item!r} is not a number") from None
        if not math.isfinite(value) or value <= -273.15:
            raise SimError(f"--temps: {item} is not a temperature in Celsius")
        temps.append(value)
    return temps


def _name_part(value: float) -> str:
    return f"{value:g}".replace("-", "m")


def run_name(corners: list[str], temps: list[float] | None, mc: int, seed: int, benches: list[str] | None,
             from_extracted: bool = False) -> str:
    """Return the output folder's name, made from the arguments alone."""
    parts = [",".join(corners), "temps_" + (",".join(_name_part(t) for t in temps) if temps else "own"), f"mc{mc}",
             f"seed{seed}"]
    if benches:
        parts.append(",".join(benches))
    if from_extracted:
        parts.append("extracted")
    return "-".join(parts)


def canonical_command(block, corners, temps, mc, seed, benches, from_extracted: bool = False) -> str:
    words = ["natep sim", block, "--corners", ",".join(corners)]
    if temps:
        words += ["--temps", ",".join(f"{t:g}" for t in temps)]
    words += ["--mc", str(mc), "--seed", str(seed)]
    if benches:
        words += ["--bench", ",".join(benches)]
    if from_extracted:
        words.append("--extracted")
    return " ".join(words)


def read_benches(config: Config, chosen: list[str] | None) -> tuple[dict, list]:
    """Return the texts of the benches to run, and (name, reason) of those left out."""
    texts, skipped = {}, list(config.skipped)
    for bench in config.benches:
        if chosen is not None and bench.name not in chosen:
            continue
        text = deck.read_bench(bench.name, bench.deck)
        if text.figures:
            texts[bench.name] = text
        elif bench.post:
            skipped.append((bench.name, "its figures come from its post script"))
        else:
            raise SimError(f"bench {bench.name} prints no figure as echo NAME = $&VALUE")
    if not texts:
        raise SimError(f"block {config.block} has no bench that natep sim can run")
    return texts, skipped


def plan_jobs(config: Config, corners: list[str], temps: list[float] | None, mc: int, seed: int,
              texts: dict, out: Path, netlist: extracted.Netlist | None = None) -> list[Job]:
    seeds = (0,) if mc == 0 else tuple(seed + k for k in range(1, mc + 1))
    init = deck.spiceinit(config.root)

    # Copy the schematics, so that a rebuild during the run cannot mix two versions
    folder = out / "work" / "schematics"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.rmtree(out / "work" / "extracted", ignore_errors=True)
    folder.mkdir(parents=True)
    top = dict(config.cells).get(config.block)
    schematics = []
    for k, source in enumerate(config.schematics):
        # Put the extracted netlist, as read and checked, in place of the block's schematic
        if netlist is not None and netlist.kind == "extracted" and source == top:
            schematics.append(out / "work" / "extracted" / f"{config.block}.spice")
            schematics[-1].parent.mkdir()
            schematics[-1].write_text(netlist.text)
            continue
        schematics.append(folder / f"{k}_{source.name}")
        shutil.copyfile(source, schematics[-1])

    jobs = []
    for name in corners:
        corner = next(c for c in config.corners if c.name == name)
        plan = deck.Plan(tuple(temps) if temps else (corner.temp,), seeds)
        for bench, text in texts.items():
            title = f"natep sim: {config.block} bench {bench} at corner {name}"
            jobs.append(Job(name, bench, deck.build(config, corner, text, title, plan, schematics), init, text.figures,
                            plan, out / "work" / f"{name}_{bench}"))
    return jobs


def execute(args, root: Path = Path("."), limit_per_run: float | None = None) -> int:
    root = root.absolute()
    config = load(root, args.block)

    # Check the arguments before anything runs
    known = [c.name for c in config.corners]
    corners = split_list(args.corners, "--corners") if args.corners else known
    for name in corners:
        if name not in known:
            raise SimError(f"unknown corner {name}; block {config.block} has {', '.join(known)}")
    temps = parse_temps(args.temps) if args.temps else None
    if args.mc < 0:
        raise SimError(f"--mc {args.mc}: the number of samples cannot be negative")
    if args.seed < 0:
        raise SimError(f"--seed {args.seed}: the seed cannot be negative, because ngspice's setseed takes 1 or more")
    jobs_limit = args.jobs if args.jobs is not None else (os.cpu_count() or 1)
    if jobs_limit < 1:
        raise SimError(f"--jobs {jobs_limit}: at least one process is needed")
    runnable = [b.name for b in config.benches]
    chosen = split_list(args.bench, "--bench") if args.bench else None
    for name in chosen or []:
        if name not in runnable:
            raise SimError(f"unknown bench {name}; block {config.block} has {', '.join(runnable)}")
    texts, skipped = read_benches(config, chosen)
    benches = list(texts)
    netlist = extracted.load(config) if args.extracted else extracted.schematic(config)
    if limit_per_run is None:
        limit_per_run = EXTRACTED_SECONDS_PER_RUN_LIMIT if args.extracted else SECONDS_PER_RUN_LIMIT

    command = canonical_command(config.block, corners, temps, args.mc, args.seed, chosen, args.extracted)
    out = root / "build" / "sim" / config.block / run_name(corners, temps, args.mc, args.seed, chosen, args.extracted)

    # Clear the folder's own outputs, so no plot of an earlier run stays beside the new ones
    out.mkdir(parents=True, exist_ok=True)
    for old in [*out.glob("*.png"), out / "values.csv", out / "summary.md"]:
        old.unlink(missing_ok=True)
    jobs = plan_jobs(config, corners, temps, args.mc, args.seed, texts, out, netlist)

    # Print the plan and its estimate
    per_bench = {b: sum(j.runs for j in jobs if j.bench == b) for b in benches}
    planned = sum(per_bench.values())
    temps_said = ",".join(f"{t:g}" for t in temps) if temps else "each corner's own"
    print(f"{command}")
    print(f"netlist: {netlist.describe()}")
    for instance, copies in netlist.split:
        print(f"  {instance}: m={copies} written as {copies} instances, one mismatch draw each")
    print(f"planned runs: {len(corners)} corners x temperatures {temps_said} x {max(1, args.mc)} "
          f"{'samples' if args.mc else 'nominal'}, per bench", flush=True)
    estimate, unknown = 0.0, []
    for bench, runs in per_bench.items():
        seconds = cost.estimate(config.block, bench, netlist.kind)
        if seconds is None:
            unknown.append(bench)
            print(f"  {bench}: {runs} runs, core-minutes unknown (no measured time on the {netlist.kind})")
        else:
            estimate += runs * seconds
            print(f"  {bench}: {runs} runs, about {runs * seconds / 60:.1f} core-minutes")
    for bench, reason in skipped:
        print(f"  {bench}: not run ({reason})")
    workers = min(jobs_limit, len(jobs))

    # Give no total where a bench has no measured time, rather than a total that leaves it out
    if unknown:
        estimate = None
    print(f"planned {planned} runs in {len(jobs)} ngspice processes, {workers} at a time, "
          f"core-minutes {'unknown' if unknown else f'about {cost.minutes(estimate)}'}", flush=True)

    # Run the processes, killing them all on an interrupt
    progress = Progress(planned)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    begun = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, args.seed, progress, limit_per_run) for job in jobs]
        try:
            outcomes = [f.result() for f in futures]
        except BaseException:
            for f in futures:
                f.cancel()
            stop_all()
            raise
    wall = time.monotonic() - begun
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)

    # Write the values, summary and plots
    rows = [row for outcome in outcomes for row in outcome.rows]
    order = report.Order(corners, benches, {j.bench: j.figures for j in jobs})
    rows = order.sort(rows)
    report.write_values(out / "values.csv", rows, command, netlist)
    timing = report.Timing(wall, cpu, sum(o.seconds for o in outcomes), estimate, planned, workers)
    report.write_summary(out / "summary.md", rows, order, command, config, skipped, jobs, outcomes, timing, args.mc,
                         netlist)
    plots = report.write_plots(out, rows, order, args.mc)

    errors = sum(1 for row in rows if row.value is None)
    print(f"wall time {wall:.1f} s, ngspice CPU time {cpu / 60:.2f} core-minutes (estimated {cost.minutes(estimate)})")
    for outcome in outcomes:
        if outcome.note:
            print(f"  {outcome.job.corner} {outcome.job.bench}: {outcome.note}")
    print(f"{len(rows)} rows, {errors} of them errors; {len(plots)} plots")
    print(f"output: {out.relative_to(root) if out.is_relative_to(root) else out}")
    return 1 if errors else 0


def main(args) -> int:
    try:
        return execute(args)
    except SimError as e:
        sys.stderr.write(f"natep sim: {' '.join(str(e).split())}\n")
        return EXIT_USAGE
