"""MOS models read file by file"""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from conftest import kit_combined, kit_mos

NGSPICE_ENV = {"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1"}

# Drain currents at three biases and an inverter's delays, for both MOS kinds
CIRCUIT = """\
Vdd vdd 0 1.8
Vg g 0 0.9
XN1 vdd g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1
XN2 vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
XP1 0 g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1
Vin in 0 pulse(0 1.8 0.1n 20p 20p 1n 2n)
XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XMP out in vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1
Vdd2 vdd2 0 1.8
Cload out 0 5f
.control
set num_threads=1
set numdgt=12
op
let nfet_short = @m.xn1.msky130_fd_pr__nfet_01v8[id]
let nfet_long = @m.xn2.msky130_fd_pr__nfet_01v8[id]
let pfet_short = @m.xp1.msky130_fd_pr__pfet_01v8[id]
print nfet_short
print nfet_long
print pfet_short
tran 1p 2.2n
meas tran fall_s trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran rise_s trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
print fall_s
print rise_s
.endc
.end
"""
FIGURES = ("nfet_short", "nfet_long", "pfet_short", "fall_s", "rise_s")


def figures(folder: Path, models: str, temp: float) -> dict[str, float]:
    folder.mkdir()
    deck = folder / "mos.sp"
    deck.write_text(f"* kit MOS figures\n{models}.temp {temp}\n{CIRCUIT}")
    print(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=NGSPICE_ENV, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}
    assert set(FIGURES) <= found.keys(), done.stdout[-2000:]
    return found


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", 125), ("ff", -40)])
def test_kit_mos_reads_as_the_whole_library(tmp_path, process, temp):
    whole = figures(tmp_path / "whole", f'.lib "{kit_combined() / "sky130.lib.spice"}" {process}\n', temp)
    light = figures(tmp_path / "light", kit_mos(process), temp)
    for name in FIGURES:
        print(f"{process} {temp} C {name}: {whole[name]:.9g} with the whole library, {light[name]:.9g} from the files")
        assert light[name] == pytest.approx(whole[name], rel=1e-9), name


def test_unknown_process_fails(tmp_path):
    deck = tmp_path / "mos.sp"
    deck.write_text(f"* kit MOS figures\n{kit_mos('nokit')}.temp 27\n{CIRCUIT}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=NGSPICE_ENV, capture_output=True,
                          text=True, timeout=120)
    print(done.stdout[-500:])
    assert done.returncode != 0 or "fall_s =" not in done.stdout
