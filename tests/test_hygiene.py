"""Repository hygiene."""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from natep.cli import known_configurations

NEVER_COMMITTED = (".gds", ".raw", ".spef", ".ext")


def test_no_generated_files_tracked():
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    bad = [f for f in files.split("\0") if f.lower().endswith(NEVER_COMMITTED)]
    assert bad == [], f"tracked files that must never be committed: {bad}"


def pending_keys(root: Path) -> list[str]:
    """Return the first word of each row of signoff/pending, skipping blank and # lines."""
    path = root / "signoff" / "pending"
    assert path.is_file(), f"{path} is missing: it is the one list of unmet items"
    keys = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def wildcards_of_existing(root: Path) -> list[str]:
    """Return the wildcard rows NAME:... whose signoff/NAME.toml exists."""
    return [k for k in pending_keys(root)
            if ":" in k and "*" in k and (root / "signoff" / f"{k.split(':', 1)[0]}.toml").is_file()]


def test_no_wildcard_for_an_existing_configuration():
    bad = wildcards_of_existing(ROOT)
    assert bad == [], (
        f"signoff/pending has wildcard rows {bad} for configurations that exist;"
        " itemise them from that run's report.json"
    )


def test_the_wildcard_check_catches_one(tmp_path):
    # Mix wildcards with and without a configuration
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "# comment\n\nprims:*   not built\nnoc:spec:*  later\nbmon:*  later\nnatep:sg13g2  later\n")
    (tmp_path / "signoff" / "prims.toml").write_text("")
    (tmp_path / "signoff" / "noc.toml").write_text("")
    assert wildcards_of_existing(tmp_path) == ["prims:*", "noc:spec:*"]


def test_missing_pending_fails(tmp_path):
    with pytest.raises(AssertionError):
        pending_keys(tmp_path)


def test_make_test_runs_every_signoff():
    # Ask make what the sign-off step would run, without running it
    done = subprocess.run(["make", "-n", "signoffs"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    ran = sorted(re.findall(r"(?m)^(?:PATH=\S+ )?signoff run (signoff/\w+\.toml)$", done.stdout))
    configured = sorted(f"signoff/{name}.toml" for name in known_configurations(ROOT))
    print("make signoffs runs:", ran)
    assert ran == configured
