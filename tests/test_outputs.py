"""Output errors."""

from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from conftest import run_natep, tree
from natep.circuit import from_dict
from natep.prim.inverter import Inverter
from natep.prim.nand import Nand

INV_ARGS = ["prim", "inv", "--wn", "0.42", "--wp", "0.84", "--l", "0.15", "--fingers", "1"]


def refused(r, tmp_path, left: list[str]):
    """Expect status 2, one line on stderr and only the files in left."""
    assert r.returncode == 2, r.stderr
    assert len(r.stderr.splitlines()) == 1, f"stderr is not one line:\n{r.stderr}"
    assert r.stdout == ""
    assert tree(tmp_path) == left, "the run left files behind"


NOC_ARGS = ["block", "noc", "--fclk", "20e6", "--cload", "1p", "--delay-stages", "4"]


# Missing parent folders

def test_user_line_makes_build_folder(tmp_path):
    """Run the user's NOC line from a folder without build/."""
    r = run_natep(NOC_ARGS + ["-o", "build/noc", "--netlister", "plain"], cwd=tmp_path)
    print(r.stdout.strip())
    assert r.returncode == 0, r.stderr
    assert tree(tmp_path) == ["build", "build/noc", "build/noc/noc.gds", "build/noc/noc.json", "build/noc/noc.spice"]


def test_missing_parents_made_cli(tmp_path):
    out = tmp_path / "new" / "deeper" / "noc"
    r = run_natep(NOC_ARGS + ["-o", str(out), "--netlister", "plain"], cwd=tmp_path)
    assert r.returncode == 0, r.stderr
    assert tree(out) == ["noc.gds", "noc.json", "noc.spice"]


def test_missing_parents_made_write(tmp_path):
    Inverter().write(str(tmp_path / "no" / "out"))
    assert tree(tmp_path) == ["no", "no/out", "no/out/inv.gds", "no/out/inv.json", "no/out/inv.spice"]


def test_file_in_the_way_cli(tmp_path):
    (tmp_path / "afile").write_text("keep me\n")
    r = run_natep(INV_ARGS + ["-o", str(tmp_path / "afile" / "new" / "out")], cwd=tmp_path)
    refused(r, tmp_path, ["afile"])
    assert "not a folder" in r.stderr
    assert (tmp_path / "afile").read_text() == "keep me\n"


def test_file_in_the_way_write(tmp_path):
    (tmp_path / "afile").write_text("keep me\n")
    with pytest.raises(OSError):
        Nand().write(str(tmp_path / "afile" / "out"))
    assert tree(tmp_path) == ["afile"]


def test_folder_that_cannot_be_made_cli(tmp_path):
    """Refuse an -o under /sys, where mkdir fails even for root, who passes every access test."""
    out = Path("/sys/natep_test_out/new/out")
    r = run_natep(INV_ARGS + ["-o", str(out)], cwd=tmp_path)
    print(r.stderr.strip())
    refused(r, tmp_path, [])
    assert not Path("/sys/natep_test_out").exists()


def test_failure_in_new_parents_leaves_no_folder(tmp_path, monkeypatch):
    """Fail the GDS write and expect the parents made for it gone too."""
    import natep.prim.cell as cell

    def full(layout, path):
        Path(path).write_text("half")
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(cell, "write_gds", full)
    with pytest.raises(OSError):
        Inverter().write(str(tmp_path / "a" / "b" / "out"))
    assert tree(tmp_path) == []


def _unwritable(tmp_path: Path) -> Path:
    """Return an -o that cannot be written.

    Use a regular file as root, because chmod does not stop root from writing.
    """
    if os.geteuid() == 0:
        out = tmp_path / "out"
        out.write_text("a file, not a folder\n")
        return out
    out = tmp_path / "out"
    out.mkdir()
    out.chmod(0o500)
    return out


def test_unwritable_out_cli(tmp_path):
    out = _unwritable(tmp_path)
    before = out.read_text() if out.is_file() else None
    try:
        r = run_natep(INV_ARGS + ["-o", str(out)], cwd=tmp_path)
        refused(r, tmp_path, ["out"])
        if before is not None:
            assert out.read_text() == before
    finally:
        out.chmod(0o700)


def test_out_is_a_file_cli(tmp_path):
    # Check a file -o also when not root
    out = tmp_path / "out"
    out.write_text("keep me\n")
    r = run_natep(INV_ARGS + ["-o", str(out)], cwd=tmp_path)
    refused(r, tmp_path, ["out"])
    assert "not a folder" in r.stderr
    assert out.read_text() == "keep me\n"


def test_out_is_a_file_write(tmp_path):
    out = tmp_path / "out"
    out.write_text("keep me\n")
    with pytest.raises(OSError):
        Nand().write(str(out))
    assert tree(tmp_path) == ["out"]
    assert out.read_text() == "keep me\n"


def test_failure_while_writing_leaves_nothing(tmp_path, monkeypatch):
    """Fill the disk during the JSON write and expect the temporary GDS and SPICE gone too."""
    real = Path.write_text

    def full(self, text, *a, **k):
        if ".json" in self.name:
            real(self, text[:10], *a, **k)
            raise OSError(28, "No space left on device")
        return real(self, text, *a, **k)

    monkeypatch.setattr(Path, "write_text", full)
    out = tmp_path / "out"
    with pytest.raises(OSError):
        Inverter(name="inv").write(str(out))
    assert tree(out) == [], "temporary or final files were left"


def test_rewrite_replaces_all_three(tmp_path):
    out = tmp_path / "out"
    Inverter(name="c", l=0.15).write(str(out))
    Inverter(name="c", l=1.0).write(str(out))
    assert tree(out) == ["c.gds", "c.json", "c.spice"]
    assert json.loads((out / "c.json").read_text())["params"]["l"] == 1.0
    assert "l=1 " in (out / "c.spice").read_text()


# Garbled circuit JSON

def _garbled_files(tmp_path: Path) -> dict[str, Path]:
    good = Nand(inputs=3).circuit().to_json()
    data = json.loads(good)
    files = {}

    def put(name, text):
        p = tmp_path / f"{name}.json"
        p.write_text(text)
        files[name] = p

    put("truncated", good[: len(good) // 2])
    put("empty", "")
    put("not json", "subckt nand3 A B C Y VDD VSS\n")
    put("a number", "42")
    d = json.loads(good)
    d["subckts"][0]["devices"][0].pop("terminals")
    put("device without terminals", json.dumps(d))
    d = json.loads(good)
    d["subckts"][0]["ports"] = None
    put("ports null", json.dumps(d))
    d = json.loads(good)
    d["top"] = "nand4"
    put("top not described", json.dumps(d))
    d = json.loads(good)
    d["subckts"][0]["devices"][0]["params"]["m"] = 0
    put("m zero", json.dumps(d))
    assert data  # valid JSON, so each case above is a garble, not a typo
    return files


CASES = ["truncated", "empty", "not json", "a number", "device without terminals", "ports null",
         "top not described", "m zero"]


@pytest.mark.parametrize("case", CASES)
def test_garbled_circuit_json(case, tmp_path):
    path = _garbled_files(tmp_path)[case]
    with pytest.raises(ValueError) as e:
        from_dict(json.loads(path.read_text()))
    assert "\n" not in str(e.value)


def test_good_circuit_json_reads_back(tmp_path):
    c = Nand(inputs=3).circuit()
    p = tmp_path / "c.json"
    p.write_text(c.to_json())
    again = from_dict(json.loads(p.read_text()))
    assert again.to_dict() == c.to_dict()

