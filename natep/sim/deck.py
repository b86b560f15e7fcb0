"""Characterisation decks"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from natep.sim.config import Config, Corner, SimError
from natep.tech import sky130

MARK = "@natep"
END_LABEL = "natep_sample_end"
FIGURE = re.compile(r"^\s*echo\s+([A-Za-z_]\w*)\s*=\s*\$&")
REDIRECT = re.compile(r"\s>>?\s*\S+\s*$")
FILE_WRITERS = ("write", "wrdata", "wrs2p", "wrnodev", "hardcopy")
MISMATCH_REDRAW = ("alterparam", "reset")


@dataclass(frozen=True)
class Plan:
    """The temperatures and seeds that one ngspice process runs, in order."""

    temps: tuple
    seeds: tuple             # 0 alone is the nominal run


@dataclass(frozen=True)
class BenchText:
    netlist: tuple
    control: tuple
    figures: tuple


def kit_lines(corner: Corner, mismatch: bool) -> list[str]:
    """Return the model cards of the kit's section for a corner, passives swapped as signoff swaps them."""
    library = sky130.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimError(f"the kit's model library {library} is missing")
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(_section(library, section))
    if corner.res != "typ":
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def _section(path: Path, name: str):
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SimError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def _first_word(line: str) -> str:
    words = line.split()
    return words[0].lower() if words else ""


def _quit_status(line: str) -> int | None:
    """Return the exit status of a quit or exit line, or None for any other line."""
    words = line.split()
    if not words or words[0].lower() not in ("quit", "exit"):
        return None
    if len(words) == 1:
        return 0
    try:
        return int(words[1])
    except ValueError:
        raise SimError(f"cannot read the status of {line.strip()!r}") from None


def read_bench(name: str, path: Path) -> BenchText:
    lines = path.read_text().split("\n")
    lowered = [line.strip().lower() for line in lines]
    starts = [i for i, line in enumerate(lowered) if line == ".control"]
    ends = [i for i, line in enumerate(lowered) if line == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimError(f"bench {name} needs exactly one .control ... .endc block")
    start, end = starts[0], ends[0]

    # Keep the netlist part without its title and .end, and leave the temperature to the loop
    netlist = []
    for line in lines[1:start] + lines[end + 1:]:
        word = _first_word(line)
        if word == ".end":
            continue
        if word == ".temp":
            raise SimError(f"bench {name} sets .temp; natep sim sets the temperature itself")
        netlist.append(line)

    # Drop file writes, and turn quit into the end of the sample
    control = []
    for line in lines[start + 1:end]:
        word = _first_word(line)
        indent = line[:len(line) - len(line.lstrip())]
        if word in MISMATCH_REDRAW:
            raise SimError(f"bench {name} uses {word}, but natep sim redraws mismatch only between samples")
        if word in FILE_WRITERS or (word in ("echo", "print") and REDIRECT.search(line)):
            continue
        status = _quit_status(line)
        if status is None:
            control.append(line)
        elif status == 0:
            control.append(f"{indent}goto {END_LABEL}")
        else:
            control += [f"{indent}echo {MARK} quit {status}", f"{indent}goto {END_LABEL}"]

    figures = tuple(dict.fromkeys(m[1] for m in map(FIGURE.match, control) if m))
    return BenchText(tuple(netlist), tuple(control), figures)


def header(corner: Corner, options: str = "", temp: float | None = None, vdd: float | None = None) -> list[str]:
    """Return the model cards, options, temperature and vdd of one nominal run at a corner."""
    out = kit_lines(corner, False)
    if options:
        out.append(f".option {options}")
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    return out + [f".temp {temp:g}", f".param vdd={vdd:g}"]


def _temp(value: float) -> str:
    return f"{value:g}"


def build(config: Config, corner: Corner, bench: BenchText, title: str, plan: Plan, schematics: list[Path]) -> str:
    """Return one ngspice deck that runs a bench at every temperature and seed of the plan."""
    mismatch = plan.seeds != (0,)
    out = [f"* {title}, generated by natep sim (natep/sim/deck.py)"]
    out += kit_lines(corner, mismatch)
    if config.options:
        out.append(f".option {config.options}")
    out += [f".temp {_temp(plan.temps[0])}", f".param vdd={corner.vdd:g}"]
    out += [f".param {key}={value}" for key, value in corner.params]
    out += [f'.include "{p}"' for p in config.includes]
    out += [f'.include "{p}"' for p in schematics]
    out += list(bench.netlist)

    # Loop over temperatures, then samples
    out += [
        ".control",
        "set num_threads=1",
        f"foreach natep_temp {' '.join(_temp(t) for t in plan.temps)}",
        f"foreach natep_seed {' '.join(str(s) for s in plan.seeds)}",
        f"echo {MARK} begin $natep_temp $natep_seed",
    ]

    # Redraw mismatch with setseed, alterparam (vdd unchanged) and reset, in that order, which
    # repeats a sample exactly. Set the temperature after reset, because reset restores .temp.
    if mismatch:
        out += ["setseed $natep_seed", f"alterparam vdd={corner.vdd:g}"]
    out += ["reset", "option temp=$natep_temp"]

    out += list(bench.control)
    out += [
        f"label {END_LABEL}",
        f"echo {MARK} end $natep_temp $natep_seed",
        "destroy all",
        "end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


def spiceinit(root: Path) -> str:
    """Return the start-up file, the same settings as signoff's for this kit."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{root}' )"]
    return "\n".join(lines) + "\n"
