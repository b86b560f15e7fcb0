"""Shared test helpers."""

from __future__ import annotations

import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from natep.prim.cell import ParamError

ROOT = Path(__file__).resolve().parents[1]


def makefile_cells() -> dict[str, list[str]]:
    """Read each cell's natep prim arguments from the Makefile, so tests build what make builds."""
    text = (ROOT / "Makefile").read_text()
    names = re.search(r"^PRIMS\s*:=\s*(.+)$", text, re.M).group(1).split()
    cells = {}
    for n in names:
        m = re.search(rf"^ARGS_{re.escape(n)}\s*:=\s*(.+)$", text, re.M)
        assert m, f"Makefile lists {n} in PRIMS but gives no ARGS_{n}"
        cells[n] = shlex.split(m.group(1))
    return cells


def make_variable(name: str, *assignments: str, cwd: Path = ROOT, env: dict | None = None) -> str:
    """Return the value that make gives a variable of the Makefile, building nothing."""
    done = subprocess.run(["make", "-s", "--no-print-directory", f"--eval=print-variable: ; @echo $({name})",
                           *assignments, "print-variable"], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


# The continuous MOS models of the kit's combined library
MOS_FILES = ("continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice")


def kit_combined() -> Path:
    from natep import tech as techs

    return techs.get("sky130").kit_dir() / "libs.tech" / "combined"


def kit_files(names) -> str:
    """Return the lines that load files of the kit's combined library, with its corner sections' switches."""
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f'.include "{kit_combined() / name}"' for name in names]
    return "\n".join(lines) + "\n"


def kit_mos(process: str = "tt") -> str:
    """Return the lines that load the kit's nfet and pfet models at a process corner.

    The library's corner section also reads the legacy discrete models, which take about 7 s of
    ngspice's time where these files take 0.2 s. test_kit_mos_reads_as_the_whole_library holds
    the two to the same figures.
    """
    return kit_files(name.format(process=process) for name in MOS_FILES)


LEGACY = re.compile(r"^\.include .*/combined/(corners|rescap)/")


def without_legacy(header: list[str]) -> list[str]:
    """Drop the kit's legacy discrete models from a corner's header, for a block of nfet and pfet alone.

    They take most of a run's load time, and test_kit_mos_reads_as_the_whole_library holds the MOS
    figures without them to the whole library's.
    """
    return [line for line in header if not LEGACY.search(line)]


def natep_env(pythonpath: Path = ROOT, **extra) -> dict[str, str]:
    env = dict(os.environ)
    # Put the natep under test ahead of any installed copy
    env["PYTHONPATH"] = os.pathsep.join([str(pythonpath)] + [p for p in [env.get("PYTHONPATH")] if p])
    env.update(extra)
    return env


def run_natep(args: list[str], cwd: Path, env: dict | None = None, timeout: float = 60,
              netlister: str | None = "plain") -> subprocess.CompletedProcess:
    """Run the natep command as a user does.

    A build that names no netlister gets this one: the Hdl21 emitter takes about 4 s of CPU a cell,
    and test_hdl21 tests it. Give netlister=None to run the command's own default.
    """
    if netlister and args[:1] in (["prim"], ["block"]) and not any(a.startswith("--netlister") for a in args):
        args = [*args, "--netlister", netlister]
    return subprocess.run(
        [sys.executable, "-m", "natep.cli", *args],
        cwd=cwd, env=env or natep_env(), capture_output=True, text=True, timeout=timeout,
    )


def run_bench_on_stand_ins(tmp_path: Path, deck: Path, cells_text: str, timeout: float) -> subprocess.CompletedProcess:
    """Run a committed bench in ngspice with stand-in cells in place of the signed-off ones."""
    body = deck.read_text().split("\n", 1)[1]
    test_deck = tmp_path / "t.sp"
    test_deck.write_text(f"* test of {deck.name}\n.param vdd=1.8\n" + cells_text + body)
    print(f"running ngspice on {test_deck}")
    return subprocess.run(["ngspice", "-b", str(test_deck)], capture_output=True, text=True, cwd=tmp_path,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}, timeout=timeout)



def run_post(script: Path, folder: Path | None, timeout: float, corner: str | None = None) -> subprocess.CompletedProcess:
    """Run a bench's post script from the project's root on a run folder, as signoff does."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_CORNER", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        env["SIGNOFF_CORNER"] = corner
    print(f"running {script.name} on {folder}")
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)


def printed(done: subprocess.CompletedProcess) -> dict[str, float]:
    """Return the figures a run printed as name = number."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def bench_figures(tmp_path: Path, deck: Path, cells_text: str, timeout: float = 180):
    """Run a bench on stand-in cells and return the run with the figures it printed."""
    out = run_bench_on_stand_ins(tmp_path, deck, cells_text, timeout=timeout)
    values = printed(out)
    print(f"exit {out.returncode}, printed {values}")
    return out, values


def no_figure(out: subprocess.CompletedProcess, values: dict, names: tuple[str, ...], reason: str) -> None:
    """Check that a failed run printed none of names, exited non-zero and gave its reason."""
    for name in names:
        assert name not in values, out.stdout[-2000:]
        assert not re.search(rf"(?m)^\s*{name}\s*=", out.stdout)
    assert out.returncode != 0
    assert reason in out.stdout, out.stdout[-2000:]


# SPICE reader for both netlisters

def read_spice(text: str) -> dict:
    """Return the ports, kit devices and instances of every subckt, by name, from plain or Hdl21 SPICE."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, f"a continuation opens the netlist: {line}"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    out: dict = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            assert current is None, f"nested .subckt: {line}"
            name = words[1]
            assert name not in out, f"{name} written twice"
            current = out[name] = {"ports": words[2:], "devices": {}, "instances": {}}
        elif head == ".ends":
            assert current is not None and (len(words) == 1 or words[1] == name), f"stray {line}"
            current = None
        elif head.startswith("x"):
            assert current is not None, f"element outside a subckt: {line}"
            nets = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = float(value.strip("'"))
            element = words[0][1:]
            if nets[-1].startswith("sky130_fd_pr__"):
                # The MiM takes neither
                assert params.get("mult") == params.get("m"), f"mult differs from m: {line}"
                current["devices"][element] = (nets[-1], tuple(nets[:-1]), params)
            else:
                assert not params, f"parameters on a subckt call: {line}"
                current["instances"][element] = (nets[-1], tuple(nets[:-1]))
        else:
            raise AssertionError(f"unexpected line: {line}")
    assert current is None, "unterminated .subckt"
    return out


def refused(make, **kw) -> str:
    """Return the refusal of a cell's parameters, which must be one line."""
    with pytest.raises(ParamError) as e:
        make(**kw)
    msg = str(e.value)
    assert msg and "\n" not in msg, f"not one line: {msg!r}"
    return msg


def tree(folder: Path) -> list[str]:
    """Return every path under folder, relative and sorted."""
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*"))


@pytest.fixture(scope="session")
def cells() -> dict[str, list[str]]:
    return makefile_cells()


@pytest.fixture(scope="session")
def kit_pelgrom() -> subprocess.CompletedProcess:
    """Run benches/prims/pelgrom.py once on the kit, for every test that reads its estimates."""
    env = dict(os.environ, PDK_ROOT=str(kit_combined().parents[2]), OMP_NUM_THREADS="1")
    print(f"running pelgrom.py with PDK_ROOT={env['PDK_ROOT']}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "prims" / "pelgrom.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout[-2000:], done.stderr[-2000:])
    return done


def natep_sources(root: Path = ROOT) -> list[Path]:
    """Return the files that every cell of the Makefile depends on (its SRC)."""
    return [root / "pyproject.toml", *sorted(root.glob("natep/*.py")), *sorted(root.glob("natep/*/*.py"))]


def made_cell(folder: Path, name: str) -> Path:
    """Return the folder of a cell that make built, once its three files are newer than every natep source."""
    newest = max(natep_sources(), key=lambda path: path.stat().st_mtime)
    for ext in (".gds", ".spice", ".json"):
        path = folder / f"{name}{ext}"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first", pytrace=False)
        if path.stat().st_mtime < newest.stat().st_mtime:
            pytest.fail(f"{path} is older than {newest.relative_to(ROOT)}: run make first", pytrace=False)
    return folder


@pytest.fixture(scope="session")
def made_prims(cells) -> Path:
    """Return build/prims, where make builds the cells of the Makefile, once each is up to date."""
    folder = ROOT / "build" / "prims"
    for name in cells:
        made_cell(folder / name, name)
    return folder
