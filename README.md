# NATEP

NATEP is a Python library of layout primitives for the SKY130 analog process kit.
Each primitive is one generator object that yields both its circuit (a SPICE
netlist) and its layout (GDS drawn with klayout.db), so a parameter has one home.
Every cell is signed off by the machine's `signoff` command: Magic DRC, Netgen
LVS, Magic extraction and ngspice benches at every corner.
Its first blocks are to be a non-overlapping clock generator (NOC) and a
brown-out monitor (BMON).

## What is built

| part | state |
|---|---|
| nfet_01v8, pfet_01v8 (`natep prim nfet`, `natep prim pfet`) | drawn; DRC, LVS and PEX pass in `signoff run signoff/prims.toml` |
| inverter, NAND2, NAND3 (`natep prim inv`, `natep prim nand`) | drawn; DRC, LVS and PEX pass; the specification's logic_levels row is met at tt, ss and ff |
| pair, mirror, centroid, ring, resistor, MiM, PNP | not built (signoff/pending) |
| NOC, BMON | not built (signoff/pending) |

The cells signed off, as `make` builds them into `build/prims/NAME/`:

| cell | command |
|---|---|
| nfet_w1_f2 | `natep prim nfet --w 1 --l 0.15 --fingers 2` |
| pfet_w1_f2 | `natep prim pfet --w 1 --l 0.15 --fingers 2` |
| inv_1 | `natep prim inv --wn 0.42 --wp 0.84 --l 0.15 --fingers 1` |
| inv_delay | `natep prim inv --wn 0.42 --wp 0.84 --l 1.0 --fingers 1` |
| inv_8 | `natep prim inv --wn 0.84 --wp 1.68 --l 0.15 --fingers 4` |
| nand2_1 | `natep prim nand --inputs 2 --wn 0.84 --wp 0.84 --l 0.15` |
| nand3_1 | `natep prim nand --inputs 3 --wn 1.26 --wp 0.84 --l 0.15` |

## The two commands

    make
    make test

| command | does |
|---|---|
| `make` | creates `.venv` when absent, then builds every GDS and netlist into `build/` |
| `make test` | runs pytest, then `signoff run signoff/prims.toml`, then prints `signoff/pending` |

Times, measured at commit 1239fde with the venv already made:

| command | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `make` from an empty build/ | 1.3 s | not measured |
| `make test` | 10.7 s | 14.0 s |
| `signoff run signoff/prims.toml` alone | 3.9 s | not measured |
| `.ci/run` on a fresh clone, empty HOME, venv made from PyPI | 27 s | not measured |

Only the last line `SIGNOFF PASS` from `signoff run` means signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.
`signoff/pending` is the one list of unmet items.

## Tools the project needs

| tool | version | use |
|---|---|---|
| Python | 3.11 | natep itself; `make` creates `.venv` with `python3 -m venv` |
| KLayout's Python module | from PyPI (`klayout`), installed into `.venv` by `make` | drawing and writing GDS |
| ngspice | 45 | benches |
| Magic | 8.3 (seen: 8.3.629) | DRC and extraction |
| Netgen | 1.5 (seen: 1.5.321) | LVS |
| sky130A kit | under `$PDK_ROOT` (default `/opt/pdk`) | layers, rules and models |
| `signoff` | the machine's sign-off command | `signoff run signoff/NAME.toml` |

## Building one primitive

    natep prim inv --wn 0.42 --wp 0.84 --l 0.15 --fingers 1 [--name NAME] [--kit sky130] -o DIR
    natep prim nand --inputs 2 --wn 0.84 --wp 0.84 --l 0.15 [--name NAME] [--kit sky130] -o DIR
    natep prim nfet --w 1 --l 0.15 --fingers 2 [--name NAME] [--kit sky130] -o DIR
    natep prim pfet --w 1 --l 0.15 --fingers 2 [--name NAME] [--kit sky130] -o DIR

Each writes `DIR/NAME.gds`, `DIR/NAME.spice` and `DIR/NAME.json`.
`NAME` defaults to the kind: `nfet`, `pfet`, `inv`, `nand2` or `nand3`.
The JSON holds the parameters, the ports, the bounding box in um and the netlister that ran.
Sizes are in um.
The parent of `DIR` must exist.

| parameter | range |
|---|---|
| `--w`, `--wn`, `--wp` | 0.42 .. 100 um, on the 5 nm grid |
| `--l` | 0.15 .. 100 um, on a 10 nm step |
| `--fingers` | 1 .. 32 |
| `--inputs` | 2 or 3 |

A bad parameter or output folder gives one line on stderr, exit status 2, and writes nothing.

    natep signoff BLOCK

This runs `make BLOCK`, then replaces itself with `signoff run signoff/BLOCK.toml`.
When `make BLOCK` fails, it exits with make's status and one line naming the target, and signoff is not run.
