"""Block configuration for characterisation"""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

BLOCK_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
KITS = ("sky130",)


class SimError(ValueError):
    """A refusal told in one line, before anything is run."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: str = ""


@dataclass(frozen=True)
class Config:
    block: str
    root: Path
    schematics: tuple
    corners: tuple
    benches: tuple
    skipped: tuple           # (bench name, reason) of the benches that are not run
    options: str = ""
    includes: tuple = ()
    cells: tuple = ()        # (cell, schematic) of every cell in [library]


def _read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SimError(f"{what}: {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise SimError(f"{path} is not valid TOML: {' '.join(str(e).split())}") from None


def _number(entry: dict, key: str, what: str) -> float:
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SimError(f"{what}: {key} must be a number, not {value!r}")
    return float(value)


def _corner(entry: dict, source: Path) -> Corner:
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
        raise SimError(f"{source}: a [[corner]] needs a name of letters, digits and _ . + -, not {name!r}")
    what = f"corner {name} of {source}"

    process = entry.get("process", "")
    if process not in PROCESSES:
        raise SimError(f"{what}: process must be one of {', '.join(PROCESSES)}, not {process!r}")
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    if res not in PASSIVES or cap not in PASSIVES:
        raise SimError(f"{what}: res and cap must each be one of {', '.join(PASSIVES)}")

    # Refuse a lone moved passive, because the kit moves res and cap together
    if (res == "typ") != (cap == "typ"):
        raise SimError(f"{what}: give res and cap both as typ, or both as low or high")

    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise SimError(f"{what}: params must be a table")
    for key, value in params.items():
        if not re.fullmatch(r"[A-Za-z]\w*", key) or key.lower() in ("vdd", "temp") or isinstance(value, (bool, dict, list)):
            raise SimError(f"{what}: {key} = {value!r} cannot be a parameter")
    return Corner(name, process, _number(entry, "vdd", what), _number(entry, "temp", what), res, cap,
                  tuple(params.items()))


def _included(table: dict, root: Path) -> list[Path]:
    include = table.get("include", [])
    names = [include] if isinstance(include, str) else include
    if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
        raise SimError("include must be a file name or a list of them")
    return [root / n for n in names]


def known_blocks(root: Path) -> list[str]:
    return sorted(p.stem for p in (root / "signoff").glob("*.toml") if BLOCK_NAME.fullmatch(p.stem))


def load(root: Path, block: str) -> Config:
    if not BLOCK_NAME.fullmatch(block):
        raise SimError(f"block name {block!r} must start with a letter and hold only letters, digits and _")
    path = root / "signoff" / f"{block}.toml"
    if not path.is_file():
        names = ", ".join(known_blocks(root)) or "none (run natep from the project's root)"
        raise SimError(f"unknown block {block}: no signoff/{block}.toml; known: {names}")
    table = _read_toml(path, f"block {block}")

    # Gather the corners, the kit and the [spice] table from the file and its includes
    corners: list[Corner] = []
    kit, spice = None, {}
    for source in [*_included(table, root), path]:
        part = table if source == path else _read_toml(source, f"include of signoff/{block}.toml")
        kit = part.get("kit", kit)
        spice.update(part.get("spice", {}))
        for entry in part.get("corner", []):
            corner = _corner(entry, source.relative_to(root) if source.is_relative_to(root) else source)
            if corner.name in [c.name for c in corners]:
                raise SimError(f"corner {corner.name} is given twice")
            corners.append(corner)
    if kit is not None and kit not in KITS:
        raise SimError(f"block {block} is for kit {kit!r}; natep sim runs {', '.join(KITS)} only")
    if not corners:
        raise SimError(f"block {block} has no [[corner]], in signoff/{block}.toml or its includes")

    # Refuse [spice] settings that would change the simulator's own set-up
    unknown = sorted(set(spice) - {"options", "include"})
    if unknown:
        raise SimError(f"[spice] {', '.join(unknown)} of block {block} is not supported by natep sim")
    includes = tuple(root / p for p in spice.get("include", []))
    for p in includes:
        if not p.is_file():
            raise SimError(f"[spice] include {p} is missing")

    # Check every cell's schematic before anything runs
    library = table.get("library", {})
    cells, pattern = library.get("cells", []), library.get("schematic", "")
    if not cells or not isinstance(pattern, str) or not pattern:
        raise SimError(f"signoff/{block}.toml needs [library] cells and schematic")
    schematics, cell_schematics = [], []
    for cell in cells:
        file = root / pattern.replace("{cell}", cell)
        if not file.is_file():
            raise SimError(f"schematic of {cell} is missing: {file.relative_to(root) if file.is_relative_to(root) else file}"
                           f" (make {block} builds it)")
        if file not in schematics:
            schematics.append(file)
        cell_schematics.append((cell, file))

    # Sort the benches into decks to run and command benches to name
    benches, skipped = [], []
    for entry in table.get("bench", []):
        name = entry.get("name")
        if not isinstance(name, str) or not BLOCK_NAME.fullmatch(name):
            raise SimError(f"signoff/{block}.toml: a [[bench]] has no usable name ({name!r})")
        if "command" in entry:
            skipped.append((name, "a command bench"))
            continue
        if "deck" not in entry:
            raise SimError(f"bench {name} has neither a deck nor a command")
        deck = root / entry["deck"]
        if not deck.is_file():
            raise SimError(f"deck of bench {name} is missing: {entry['deck']}")
        benches.append(Bench(name, deck, str(entry.get("post", ""))))
    if not benches:
        raise SimError(f"block {block} has no bench with a deck")

    return Config(block, root, tuple(schematics), tuple(corners), tuple(benches), tuple(skipped),
                  str(spice.get("options", "")), includes, tuple(cell_schematics))
