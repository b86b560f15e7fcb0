"""ngspice processes and their output"""

from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from natep.sim.config import SimError
from natep.sim.deck import MARK, Plan

# A run that hangs is stopped after this many seconds per planned run of its process.
# The slowest bench of the NOC takes about ten seconds per run, so this is generous.
SECONDS_PER_RUN_LIMIT = 300
# A tran run of the NOC's extracted netlist (a layout in progress) took 207 to 244 s at tt, ss and ff,
# too near the limit above, so the extracted netlist gets a limit of its own.
EXTRACTED_SECONDS_PER_RUN_LIMIT = 1800

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
    r"|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter"
    r"|Unable to open input file|failed!\s*$|^Too (few|many) parameters for subcircuit|no circuit loaded")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass(frozen=True)
class Job:
    corner: str
    bench: str
    deck: str
    init: str
    figures: tuple
    plan: Plan
    folder: Path

    @property
    def runs(self) -> int:
        return len(self.plan.temps) * len(self.plan.seeds)


@dataclass(frozen=True)
class Row:
    corner: str
    temp: float
    sample: int
    bench: str
    figure: str
    value: float | None
    reason: str = ""

    @property
    def status(self) -> str:
        return "ok" if self.value is not None else "error"


@dataclass
class Outcome:
    job: Job
    rows: list = field(default_factory=list)
    seconds: float = 0.0
    note: str = ""


def sample_of(seed: int, base: int) -> int:
    return 0 if seed == 0 else seed - base


def _window_result(lines: list[str], figures: tuple) -> dict[str, tuple]:
    """Return {figure: (value or None, reason)} for the output of one run."""
    for k, line in enumerate(lines):
        if line.startswith(f"{MARK} quit"):
            said = [x.strip() for x in lines[:k] if x.strip()]
            reason = f"the bench quit: {said[-1]}" if said else "the bench quit"
            return {f: (None, reason) for f in figures}
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if errors:
        return {f: (None, errors[0][:160]) for f in figures}

    # Take the last value printed under each figure's name
    found = {}
    for figure in figures:
        pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S*)\s*$")
        printed = [m[1] for m in map(pattern.match, lines) if m]
        if not printed:
            found[figure] = (None, f"{figure} was not printed")
        elif not NUMBER.fullmatch(printed[-1]) or not math.isfinite(float(printed[-1])):
            found[figure] = (None, f"{figure} = {printed[-1]!r} is not a number")
        else:
            found[figure] = (float(printed[-1]), "")
    return found


def parse(text: str, job: Job, base_seed: int, ended: str = "") -> list[Row]:
    """Return one row per temperature, sample and figure of a job, from its ngspice output.

    A run without its end marker gives error rows, with ended (or a generic reason) as the reason.
    """
    lines = text.split("\n")
    windows: dict[tuple, list[str]] = {}
    current, start = None, 0
    head_errors = []
    for k, line in enumerate(lines):
        words = line.split()
        if words[:2] == [MARK, "begin"] and len(words) == 4:
            current, start = (words[2], words[3]), k + 1
        elif words[:2] == [MARK, "end"] and len(words) == 4:
            if current == (words[2], words[3]):
                windows[current] = lines[start:k]
            current = None
        elif current is None and not windows and ERROR.search(line):
            head_errors.append(line.strip())

    rows = []
    for temp in job.plan.temps:
        for seed in job.plan.seeds:
            key = (f"{temp:g}", str(seed))
            if head_errors:
                result = {f: (None, f"the deck failed to load: {head_errors[0][:140]}") for f in job.figures}
            elif key in windows:
                result = _window_result(windows[key], job.figures)
            else:
                result = {f: (None, ended or "ngspice stopped before this run") for f in job.figures}
            for figure in job.figures:
                value, reason = result[figure]
                rows.append(Row(job.corner, temp, sample_of(seed, base_seed), job.bench, figure, value, reason))
    return rows


def environment(folder: Path) -> dict[str, str]:
    env = dict(os.environ)
    env.update(OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder), PDK="sky130A")
    return env


def ngspice_command(deck: Path) -> list[str]:
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")

    # Line buffering keeps a message on stderr from landing inside a marked run
    if shutil.which("stdbuf"):
        return ["stdbuf", "-oL", "ngspice", "-b", str(deck)]
    return ["ngspice", "-b", str(deck)]


class Progress:
    def __init__(self, planned: int, say=print):
        self.planned, self.done, self.say = planned, 0, say
        self.step = max(1, planned // 20)
        self.lock = threading.Lock()

    def add(self, count: int = 1):
        with self.lock:
            before = self.done
            self.done += count
            if self.done // self.step != before // self.step or self.done == self.planned:
                self.say(f"runs done {self.done} of {self.planned}", flush=True)


_live: set = set()
_live_lock = threading.Lock()


def _kill(proc: subprocess.Popen):
    # Kill the whole session, so a child that a bench started with shell cannot hold the pipe open
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def stop_all():
    """Kill every ngspice process still running, as on an interrupt."""
    with _live_lock:
        for proc in list(_live):
            _kill(proc)


def run_job(job: Job, base_seed: int, progress: Progress, limit_per_run: float = SECONDS_PER_RUN_LIMIT) -> Outcome:
    """Run one ngspice process; its deck and log stay in the job's folder."""
    job.folder.mkdir(parents=True, exist_ok=True)
    deck = job.folder / "deck.sp"
    deck.write_text(job.deck)
    (job.folder / ".spiceinit").write_text(job.init)
    limit = limit_per_run * job.runs

    begun = time.monotonic()
    proc = subprocess.Popen(ngspice_command(deck), cwd=job.folder, env=environment(job.folder),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                            start_new_session=True)
    with _live_lock:
        _live.add(proc)
    timed_out = threading.Event()

    def stop():
        timed_out.set()
        _kill(proc)

    # Read the output as it comes, counting finished runs
    timer = threading.Timer(limit, stop)
    timer.start()
    captured = []
    finished = 0
    try:
        for line in proc.stdout:
            captured.append(line)
            if line.startswith(f"{MARK} end "):
                finished += 1
                progress.add()
        proc.wait()
    finally:
        timer.cancel()
        if proc.poll() is None:
            _kill(proc)
            proc.wait()
        with _live_lock:
            _live.discard(proc)
    seconds = time.monotonic() - begun
    text = "".join(captured)
    (job.folder / "ngspice.log").write_text(text)

    if timed_out.is_set():
        ended = f"timed out after {limit:g} s ({limit_per_run:g} s for each of {job.runs} runs)"
    elif proc.returncode != 0:
        ended = f"ngspice ended with status {proc.returncode}"
    else:
        ended = ""
    if finished < job.runs:
        progress.add(job.runs - finished)
    return Outcome(job, parse(text, job, base_seed, ended), seconds, ended)
