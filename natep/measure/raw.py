"""ngspice raw file reader."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


class RawError(Exception):
    """A raw file that is missing or cannot be read as written by ngspice."""


@dataclass(frozen=True)
class Raw:
    path: Path
    plot: str
    names: tuple[str, ...]
    data: np.ndarray

    @property
    def time(self) -> np.ndarray:
        return self.vector("time")

    def vector(self, name: str) -> np.ndarray:
        """Return one vector by name, in any case; v(clk) also finds clk, i(vdd) also vdd#branch."""
        wanted = name.strip().lower()
        aliases = {wanted}
        node = re.fullmatch(r"v\((.+)\)", wanted)
        branch = re.fullmatch(r"i\((.+)\)", wanted)
        if node:
            aliases.add(node.group(1))
        elif branch:
            aliases.add(f"{branch.group(1)}#branch")
        else:
            aliases.add(f"v({wanted})")
        for index, stored in enumerate(self.names):
            if stored.lower() in aliases:
                return self.data[:, index]
        raise RawError(f"{self.path}: no vector {name} (has {', '.join(self.names)})")


def read(path: str | Path) -> Raw:
    """Read the first plot of a real ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as e:
        raise RawError(f"{path}: cannot read raw file ({e.strerror})") from None

    # Split off the header at the first data marker
    marker = re.search(rb"^(Binary|Values):[ \t]*\r?\n", blob, re.M)
    if not marker:
        raise RawError(f"{path}: no Binary: or Values: line, not an ngspice raw file")
    try:
        header = blob[:marker.start()].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None
    fields, names = _header(path, header)
    count, points = len(names), _count(path, fields, "No. Points")

    # Read the values in the form the marker names
    body = blob[marker.end():]
    if marker.group(1) == b"Binary":
        data = _binary(path, body, points, count)
    else:
        data = _ascii(path, body, points, count)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: holds NaN or infinite values")
    return Raw(path, fields["Plotname"], tuple(names), data)


def _header(path: Path, header: str) -> tuple[dict[str, str], list[str]]:
    fields: dict[str, str] = {}
    names: list[str] = []
    lines = header.splitlines()
    in_variables = False
    for line in lines:
        if not line.strip():
            continue
        if in_variables and line[:1] in (" ", "\t"):
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise RawError(f"{path}: bad variable line {line.strip()!r}")
            names.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if not colon or not key or key != key.strip():
            raise RawError(f"{path}: bad header line {line.strip()[:60]!r}")
        in_variables = key == "Variables"
        # Keep the first plot's fields only; later plots start with a new Title
        if key in fields:
            raise RawError(f"{path}: header field {key} given twice")
        fields[key] = value.strip()

    for key in REQUIRED:
        if key not in fields:
            raise RawError(f"{path}: header has no {key} field")
    flags = set(fields["Flags"].lower().split())
    if "complex" in flags:
        raise RawError(f"{path}: complex data where real data is expected")
    if not flags or flags - KNOWN_FLAGS:
        raise RawError(f"{path}: unknown flags {fields['Flags']!r}")
    if "Variables" not in fields:
        raise RawError(f"{path}: header has no Variables list")
    if len(names) != _count(path, fields, "No. Variables") or not names:
        raise RawError(f"{path}: {len(names)} variables listed, header says {fields['No. Variables']}")
    return fields, names


def _count(path: Path, fields: dict[str, str], key: str) -> int:
    value = fields[key]
    if not value.isdigit():
        raise RawError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def _binary(path: Path, body: bytes, points: int, count: int) -> np.ndarray:
    size = points * count * 8
    if len(body) < size:
        raise RawError(f"{path}: truncated, {len(body)} bytes of data where {points} points need {size}")

    # Allow only another plot after the data, because ngspice appends plots to one file
    rest = body[size:]
    if rest.strip(b"\r\n") and not rest.lstrip(b"\r\n").startswith(b"Title:"):
        raise RawError(f"{path}: {len(rest)} stray bytes after {points} points")
    return np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count).copy()


def _ascii(path: Path, body: bytes, points: int, count: int) -> np.ndarray:
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: values are not text") from None

    # Stop at the next plot, if any
    text = re.split(r"^Title:", text, maxsplit=1, flags=re.M)[0]
    words = text.split()
    if len(words) < points * (count + 1):
        raise RawError(f"{path}: truncated, {len(words) // (count + 1)} of {points} points")
    if len(words) > points * (count + 1):
        raise RawError(f"{path}: {len(words) - points * (count + 1)} stray words after {points} points")

    # Check the point indices, then read the values
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(k) for k in range(points)]:
        raise RawError(f"{path}: point indices out of order")
    try:
        return table[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: a value is not a real number") from None
