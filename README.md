# NATEP

NATEP is a Python library of layout primitives for the SKY130 analog PDK.
Each primitive is one generator object that gives both its circuit (a SPICE
netlist) and its layout (GDS drawn with klayout.db), so a parameter has one home.
Every cell is signed off by the machine's `signoff` command: Magic DRC, Netgen
LVS, Magic RC extraction and ngspice testbenches at every corner.
The first blocks are to be a non-overlapping clock generator (NOC) for an EEPROM
charge pump and a brown-out monitor (BMON) that holds both clock phases low while
the supply is invalid, through the NOC's EN. As built, EN low holds the phases low
only once the supply has settled.

## What is built

| part | state |
|---|---|
| nfet_01v8, pfet_01v8 (`natep prim nfet`, `natep prim pfet`) | drawn; DRC, LVS and PEX pass in `signoff run signoff/prims.toml` |
| inverter, NAND2, NAND3 (`natep prim inv`, `natep prim nand`) | drawn; DRC, LVS and PEX pass; the specification's logic_levels row and our own delay rows are met at tt, ss and ff |
| D flop with clear and the two-flop EN synchroniser (`natep prim flop`, `natep prim sync2`) | drawn from our NAND2 and NAND3 gates in one row; DRC, LVS and PEX pass; our own flop_function and sync_latency rows are met at tt, ss and ff |
| matched pair, current mirror, common-centroid array (`natep prim pair`, `natep prim mirror`, `natep prim centroid`) and the guard ring around a built cell (`natep prim ring`) | drawn; DRC, LVS and PEX pass; the specification's pair_offset_layout, pair_offset_sigma and mirror_ratio_error rows and our own Pelgrom rows are met at tt, ss and ff after extraction; the ring-deleted fault on pair_gr is caught |
| res_xhigh_po resistor and resistor pair, cap_mim_m3_1 capacitor and MiM pair, pnp_05v5 and its 1:8 array (`natep prim res`, `rpair`, `mim`, `cpair`, `pnp`) | drawn; DRC, LVS and PEX pass with parasitics "c"; our own rows hold each value within 5% of its hand value at tt (resistors) or at tt, ss and ff (MiM, PNP delta-VBE), and the pairs' ratios within 0.1% (resistors) and 0.15% (MiM) after extraction; every PNP unit runs at 0.02 uA/um² or more, and pnp_r8's delta-VBE sigma over 30 mismatch samples at tt lies within a factor of 1.5 of its hand value at 27 and 125 C |
| NOC (`natep block noc`) | drawn whole with guard rings around its drivers and delay chains; DRC, LVS and PEX pass, and every binding row is met after RC extraction at tt, ss and ff, at -40, 27 and 125 C, and over 16 mismatch samples, and at the two corner crossings; the jitter rows are met at tt, ss and ff with a seeded noise source on every stage sized from `.noise`; the five faults of the specification are planted by the sign-off and caught; with EN low both phases still rise while the supply ramps up, so the BMON's hold_phases row fails |
| BMON | not built (signoff/pending) |
| views (`natep views`) | not built |
| Hdl21 netlister (`--netlister hdl21`) | writes the same devices as the plain netlister; `make` builds every cell with it where `.venv-hdl21` can be made |

The datasheet of the cells is [doc/prims.md](doc/prims.md), that of the NOC
[doc/noc.md](doc/noc.md). It gives each cell's
command, ports, area, logic levels and delays at every corner and at the corner
crossings. The design review table, with the test or run that covers each finding,
is [doc/design_review.rst](doc/design_review.rst).

## The two commands

    make
    make test

| command | does |
|---|---|
| `make` | creates `.venv` and `.venv-hdl21` when they are absent, then builds every GDS and netlist into `build/` |
| `make test` | runs pytest, then `signoff run signoff/prims.toml` and `signoff run signoff/noc.toml` side by side, then prints `signoff/pending` |

Times measured in fresh clones with both venvs already made, while other runs shared
the machine on other cores:

| command | 8 cores | 4 cores | 2 cores |
|---|---|---|---|
| `make`, every cell remade | 30 s (tree of commit bd127cb) | not measured | not measured |
| `make test` | not measured alone | 62 min 42 s (commit 8c3735a, `taskset -c 0-3`, beside the 2-core run and a pytest run on the other four cores); 53 min 54 s at commit 9a9164b alone on the machine | 135 min 22 s (commit 8c3735a, `taskset -c 4,5`, beside the 4-core run and a pytest run, and for its last 28 minutes beside `.ci/run`); 61 min 26 s at commit a2eb091, before the matched primitives and the devices |
| `.ci/run` on a fresh clone, empty HOME, venvs made from PyPI | 64 min 35 s (commit 46985eb, passed; for its first 28 minutes beside the 2-core run); 28 min 58 s at commit b5e5109 | not measured | not measured |

On 2 cores `make test` does not finish within the specification's 60 minutes.
The `.ci/run` of commit 46985eb on 8 cores also passed 60 minutes. Its NOC spec took 3,606 s, because each of the three
jitter runs took about 38 minutes for its noisy run alone, where one ff run took 21 min 40 s before (NOC datasheet, Benches).
The NOC's netlist and GDS were the same bytes as at commit b5e5109, so the design did not change; why the runs were slower
on this machine that day was not traced.
In the 2-core run of commit 8c3735a the NOC's sign-off took 7,978 s in its spec check, pytest 1,678 s
beside it and the primitives' spec 1,042 s, on a machine whose other six cores were busy the whole time.
How much of the 135 minutes the other runs cost was not measured, and the 61 min 26 s of commit a2eb091
is the last time taken with less beside it. In the 4-core run the NOC's spec took 3,649 s and pytest 1,411 s.
The NOC's sign-off simulates the extracted block, about 3,600 nodes, with the KLU solver. Its cost by
bench is in the NOC datasheet (Benches). The three jitter runs take most of it, and on 2 cores the last
of them ends the run alone.

pytest runs 1502 tests. `/usr/bin/time -v .venv/bin/python -m pytest -q tests` counts its CPU time
with its children at 875 s (823.3 s user, 51.6 s system, 14 min 3 s of wall time) at commit 8c3735a
under `taskset -c 6,7`, against 2,070 s and 1,830 s in two runs of the 1339 tests of commit b5e5109
(30 min 17 s and 26 min 8 s of wall time, one core each, with other work on the machine).
The tests load the kit's MOS model files in place of its whole library, which takes about 7 s in each
ngspice run, and `tests/test_kit_mos.py` holds the two to the same figures at tt, ss and ff.
They read the cells, netlists and NOC blocks that `make` built, and fail with one line that says
`run make first` where one is missing or older than a natep source, so `make test` builds them first.
A natep build in a test takes the plain netlister unless the test names one, because the Hdl21
emitter costs about 4 s of CPU a cell, and `tests/test_hdl21.py` runs the Hdl21 netlister itself.
`make` starts the Hdl21 venv once
per cell (it took 1.6 s with the plain netlister, at commit 796ec9b).

The jitter bench drives each stage net with ngspice's Gaussian `trrandom(2 NT 0 NA 0)`
in place of the usual `trnoise`, because ngspice 45 draws trnoise afresh on every run
whatever the seed, so a jitter figure made with it could not gate CI. trrandom repeats
exactly under `setseed`, and `signoff/noc.toml` gives each corner its seed. Both
sources hold the same low-frequency density for the same NA and NT. In
`signoff run signoff/noc.toml` on the tree of commit 804ed5d, and again in
`signoff sim signoff/noc.toml jitter --corner CORNER` at each corner, every figure that
the jitter bench printed came out the same to the last digit.

## Building one primitive

    natep prim inv  [--wn 0.42] [--wp 0.84] [--l 0.15] [--fingers 1] [--name NAME] [--kit sky130] -o DIR
    natep prim nand [--inputs 2] [--wn 0.84] [--wp 0.84] [--l 0.15] [--name NAME] [--kit sky130] -o DIR
    natep prim flop  [--wn 0.84] [--wp 0.84] [--l 0.15] [--name NAME] [--kit sky130] -o DIR
    natep prim sync2 [--wn 0.84] [--wp 0.84] [--l 0.15] [--name NAME] [--kit sky130] -o DIR
    natep prim nfet --w 1 --l 0.15 --fingers 2 [--name NAME] [--kit sky130] -o DIR
    natep prim pfet --w 1 --l 0.15 --fingers 2 [--name NAME] [--kit sky130] -o DIR
    natep prim pair --w 4 --l 0.5 --m 4 [--dummies 2] [--pattern ABBA] [--type n] [--ring] [--name NAME] -o DIR
    natep prim mirror --w 2 --l 1 --m 2 --ratio 4 [--dummies 2] [--type n] [--ring] [--name NAME] -o DIR
    natep prim centroid --w 1 --l 0.15 --m 8 [--rows 2] [--devices 2] [--dummies 2] [--type n] [--ring] [--name NAME] -o DIR
    natep prim ring --around DIR --kind p+|n+ [--net NAME] [--name NAME] -o DIR
    natep prim res --w 0.35 --l 10 [--segments 1] [--name NAME] -o DIR
    natep prim rpair --w 1.41 --l 5 --ratio 4 [--dummies 2] [--name NAME] -o DIR
    natep prim mim --w 5 --l 5 [--name NAME] -o DIR
    natep prim cpair --w 5 --l 5 --ratio 1 [--name NAME] -o DIR
    natep prim pnp [--ratio 1|8] [--name NAME] -o DIR

Each command writes `DIR/NAME.gds`, `DIR/NAME.spice` and `DIR/NAME.json`.
`NAME` defaults to the kind (`nfet`, `pfet`, `inv`, `nand2`, `nand3`, `flop`, `sync2`, `pair`, `mirror`, `centroid`, `res`, `rpair`, `mim`, `cpair` or `pnp`), and for a ring to the enclosed cell's name with `_gr` added.
The JSON holds the parameters, the ports, the bounding box in um, the netlister that ran, the circuit, and each body net with the tap kind that ties it and the met1 where a ring can strap to it.
Sizes are in um. `DIR` and any missing parent folders are made, so `-o build/noc` works in a folder without `build/`.

When you give no sizes, `natep prim inv` and `natep prim nand` build the unit cells
of the datasheet: `natep prim inv -o build/inv` gives inv_1, `natep prim nand -o
build/nand` gives nand2_1, and `--inputs 3` gives nand3_1 (NMOS 1.26 um wide, so
that the stack of three pulls down as hard as the stack of two). A size that you
give replaces only its own default. A single device has no unit size, so
`natep prim nfet` and `natep prim pfet` ask for every size.

The flop is built of six gates: two NAND2s with NMOS `--wn` and four NAND3s with
NMOS 1.5 times `--wn`, so `--wn` for a flop or sync2 must lie on a 10 nm step
and at most 66.66 um. The defaults give the NAND2 of nand2_1 and the NAND3 of nand3_1.
The gates inside a flop are named after it (`flop_nand2`, `flop_nand3`), and the
flops inside a sync2 likewise (`sync2_flop`), so that two cells never define one
subcircuit twice.

| parameter | range |
|---|---|
| `--w`, `--wn`, `--wp` | 0.42 .. 100 um, on the 5 nm grid |
| `--l` | 0.15 .. 100 um, on a 10 nm step |
| `--fingers` | 1 .. 32 |
| `--inputs` | 2 or 3 |
| `--m` (pair, mirror, centroid) | 2 .. 64 fingers, even |
| `--dummies` | 0 .. 8, even, half at each end of every row |
| `--ratio` | 1 .. 8, with m times (1 + ratio) at most 64 fingers |
| `--rows` | 2 .. 8, even, with m a multiple of twice the rows |
| `--w` (res, rpair) | 0.35, 0.69, 1.41, 2.85 or 5.73 um, the kit's widths of res_xhigh_po |
| `--l` (res, rpair) | 0.5 .. 1000 um for each segment or unit, on the 5 nm grid |
| `--segments` (res) | 1 .. 16, equal, in series |
| `--ratio` (rpair) | 1 .. 8 units of RB for one of RA; `--dummies` 0 .. 4, even |
| `--w`, `--l` (mim, cpair) | 1 .. 30 um, on the 5 nm grid; `--ratio` (cpair) 1 .. 4 |
| `--ratio` (pnp) | 1 (one unit) or 8 (3 x 3 array) |

A bad parameter or output folder gives one line on stderr and exit status 2, and nothing is written.

### Matched devices and rings

The pair, the mirror and the centroid array are built of two-finger units, each unit two
gates around one drain strip with sources on both sides, so that every device shares
the common source `S`. A pair is `DA DB GA GB S B` (`--pattern ABBA` puts A's units at
both ends), a mirror `IN OUT S B` (the reference's units spread among the outputs'), and
a centroid array `DA DB GA GB S B` in rows where each row is the one below with A and B
swapped. Gates are contacted under the row and run on met2 buses, drains run up to
met2 buses, and sources to a met1 bar. Every bus runs the length of the row's units, so
that both devices' buses are equally long. The two outer source strips, which carry one
finger's current where the inner ones carry two, get every other contact, so that each
finger sees about the same source drop. Dummies have their gate, source and drain on `S`.
With `--ring` the body tie is a closed tap ring (p+ for NMOS, n+ in the well for PMOS),
and otherwise a tap bar under each row.

`natep prim ring --around DIR --kind p+|n+` draws a closed tap ring around the cell built
in `DIR`. It ties to the cell's body net of its kind with a met1 strap and adds no port
(`natep prim ring --around build/pair --kind p+` gives pair_gr with the pair's six ports).

### Resistors, MiM capacitors and PNPs

`natep prim res` draws res_xhigh_po as equal segments side by side, joined on met1 at
alternate ends, inside a p+ tap ring that ties the substrate `B` (`R0 R1 B`). `natep prim
rpair` draws two resistors of one (RA) and `--ratio` (RB) unit segments in one row, RB's
units split around RA, with dummies at both ends (`RA0 RA1 RB0 RB1 B`). `natep prim mim`
draws cap_mim_m3_1 as capm over a met3 plate (`BOT`), its top plate taken to a met4 strap
(`TOP`); `natep prim cpair` puts two and `2 * ratio` units of it on one met3 plate in a
common-centroid row (`TA TB BOT`). `natep prim pnp` draws pnp_05v5 in the W3p40L3p40
geometry, an emitter of 3.4 x 3.4 um in an n-well with an n+ base ring and a p+
collector ring (`C B E`), and `--ratio 8` nine such units in a 3 x 3 array with the unit
E1 in the middle (`E1 E8 B C`).
Where the cell has no body of that kind, the ring adds one port, `--net` (VSS for p+ and
VDD for n+ by default). A ring that would join two different body ports of the cell is
refused, as is a missing or garbled `DIR`, with one line and nothing written.

The user's two lines build the pair and its second ring that the sign-off judges:

    natep prim pair --w 4 --l 0.5 --m 4 --dummies 2 --ring -o build/pair
    natep prim ring --around build/pair --kind p+ -o build/pair_gr

The cells that the sign-off judges are built by `make` into `build/prims/NAME/`:

| cell | command |
|---|---|
| nfet_w1_f2 | `natep prim nfet --w 1 --l 0.15 --fingers 2` |
| pfet_w1_f2 | `natep prim pfet --w 1 --l 0.15 --fingers 2` |
| inv_1 | `natep prim inv --wn 0.42 --wp 0.84 --l 0.15 --fingers 1` |
| inv_delay | `natep prim inv --wn 0.42 --wp 0.84 --l 1.0 --fingers 1` |
| inv_8 | `natep prim inv --wn 0.84 --wp 1.68 --l 0.15 --fingers 4` |
| nand2_1 | `natep prim nand --inputs 2 --wn 0.84 --wp 0.84 --l 0.15` |
| nand3_1 | `natep prim nand --inputs 3 --wn 1.26 --wp 0.84 --l 0.15` |
| flop | `natep prim flop --wn 0.84 --wp 0.84 --l 0.15` |
| sync2 | `natep prim sync2 --wn 0.84 --wp 0.84 --l 0.15` |
| pairp_w4_m4 | `natep prim pair --type p --w 4 --l 0.5 --m 4 --dummies 2 --ring` |
| pair_w5_m8 | `natep prim pair --w 5 --l 1.5 --m 8 --dummies 2 --ring` (60 um² of gate a side) |
| mirror | `natep prim mirror --w 2 --l 1 --m 2 --ratio 4 --dummies 2 --ring` |
| centroid_w1_m8 | `natep prim centroid --w 1 --l 0.15 --m 8 --rows 2 --dummies 2 --ring` |
| centroid_w4_m16 | `natep prim centroid --w 4 --l 1 --m 16 --rows 4 --dummies 2` |

`make` also runs the user's two lines above, which build pair and pair_gr in `build/pair/` and `build/pair_gr/`.

## Building the NOC

    natep block noc --fclk 20e6 --cload 1p --delay-stages 4 -o build/noc

or in Python:

    from natep import prim, blocks
    noc = blocks.Noc(delay_stages=4, drive=8)
    noc.gds('build/noc.gds')

Both give the same cell: `--cload` sets the driver's output fingers (8 for 1 pF),
and `--drive N` sets them directly. `--delay-stages` must be even, and `--fclk` at
most 25 MHz. The command writes `noc.gds`, `noc.spice` and `noc.json` like `natep
prim`. `make noc` builds the signed-off cell into `build/noc/`.
[doc/noc.md](doc/noc.md) gives the circuit, its sizes and its figures.

## Netlisters

Every `natep prim` and `natep block` command takes `--netlister hdl21|plain|auto`:

| netlister | writes the SPICE with |
|---|---|
| `hdl21` | Hdl21 7.0.0 and sky130-hdl21 7.0.0, in the venv `.venv-hdl21`; exits 2 with one line when that venv cannot run |
| `plain` | natep's own writer, pure Python |
| `auto` (default) | hdl21 where its venv runs, plain otherwise, and then it prints and records `netlister: plain (hdl21 unavailable: REASON)` |

Both write `mult` equal to `m` on every kit device but the MiM, which takes neither, because the kit scales mismatch
by `mult` (the PNP's too) and LVS multiplies by `m`. `make .venv-hdl21/.stamp` makes the venv, and
its stamp is written only after `import hdl21, sky130_hdl21` works. Set
`NATEP_HDL21_VENV` to use a venv elsewhere.

Hdl21 7.0.0 needs Python 3.12 or older, so `make` makes the venv with the first of
`python3`, `python3.12` and `python3.11` that is 3.11 or 3.12, or with the interpreter
that you give as `make HDL21_PYTHON=/usr/bin/python3.12`. Where the venv cannot be made,
`make` removes it, leaves the reason in `.venv-hdl21/reason` and prints it in one line
(`.venv-hdl21 not made, so the cells use the plain netlister: REASON`). It then builds
every cell with `--netlister auto`, so every JSON records
`netlister: plain (hdl21 unavailable: REASON)`, and the next `make` tries the venv again.
Once the venv is stamped, `make` builds with `--netlister hdl21`, which never falls
back, so a stamped venv that stops working stops `make`.

## Characterising a block

    natep sim noc --corners tt,ss,ff --temps -40,27,125 --mc 40 --seed 11

`natep sim` runs the benches of `signoff/BLOCK.toml` on the schematic, with the same
kit files as the sign-off's corners, over the temperatures and mismatch samples you
give. It starts one ngspice process per corner and bench, which loops the temperatures
and samples inside it, and prints the planned runs and core-minutes before it starts.
Its results go to `build/sim/BLOCK/RUN/` (values.csv, summary.md and PNG plots). It is
characterisation and judges nothing. [doc/sim.md](doc/sim.md) gives the options and
the outputs.

The line above makes 720 runs of the tran and disable benches, about 116 core-minutes
by its own estimate. On 8 cores it took 21.1 minutes and 109.0 core-minutes at commit
e342b10, limited by the longest of its six processes, while other runs shared the
machine. With `--jobs 2` it took 58.8 minutes and 110.7 core-minutes (the natep sim of
commit b8c8460 on the schematic of commit 6031fb6). The en_step bench is not run by
`natep sim`, because its figures come from a post script.

With `--extracted`, the same runs use the netlist that `signoff extract signoff/BLOCK.toml BLOCK`
writes to `build/extracted/BLOCK.spice` in place of the schematic. A missing or stale netlist
(older than `build/BLOCK/BLOCK.gds`), or one whose ports differ from the schematic's, is refused
before anything runs. On the NOC of commit 5706ae6, `natep sim noc --extracted --corners ff
--temps -40 --mc 40 --seed 11` took 41.9 minutes and 71.8 core-minutes in two ngspice
processes, one tran or disable run on the extracted block taking about 1 minute of one
core with the KLU solver.

## Checking guard rings

    natep check rings GDS --expect FILE

This reads the layout alone and finds every closed tap ring: a loop of tap with li and
met1 closed all round, licon and mcon cuts at most 1 um apart, wholly in psdm (p+) or
nsdm (n+). FILE gives the ring kind of each device kind (p+ around NMOS, n+ around
PMOS) and the ringed groups. A group is found by the gates that only it has (for the
NOC, gates at least 0.5 um long for the delay chain, at least 2 um wide for the
driver), and those gates must sit in the nested rings that the group names, innermost
first. Every device inside a group's innermost ring must lie, with its whole
diffusion, inside a ring of its kind. FILE holds no cell names and no counts, so one
file serves every size of a block. The NOC's is `tests/cases/rings/noc.toml`:

    $ natep check rings build/noc/noc.gds --expect tests/cases/rings/noc.toml
    8 closed tap rings (4 p+, 4 n+); delay chain: 16 MOS devices in 2 x (p+ inside n+); driver: 44 MOS devices in 2 x (p+ inside n+); each device inside a ring of its kind

Each problem is one line (a missing ring begins `guard ring missing`) and the exit
status is 1. An unreadable GDS or FILE gives one line and exit status 2.

## Signing off

    natep signoff BLOCK

This runs `make BLOCK`, then replaces itself with `signoff run signoff/BLOCK.toml`.
BLOCK must have a configuration `signoff/BLOCK.toml` (today `prims` and `noc`). An
unknown BLOCK gives one line that names the known configurations, exit status 2,
and nothing is run. When `make BLOCK` fails, the command exits with make's status
and one line naming the target, and signoff is not run.

If you run `signoff run signoff/noc.toml` yourself, put `.venv/bin` first on PATH
(`. .venv/bin/activate`), because the deleted-ring fault runs `natep check`. `make
test`, `make signoff-noc` and `natep signoff` do this for you.

Only the last line `SIGNOFF PASS` of `signoff run` means signed off.
`SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`,
the one list of unmet items.

The corner crossings (ss at -40 C, ff at 125 C and 1.6 V) are kept apart from CI
in `signoff/prims-crossings.toml` and `signoff/noc-crossings.toml`. You run them one bench at a time, for example
`signoff sim signoff/prims-crossings.toml delay --corner CORNER`, and the datasheet
gives the corner names and the figures.

## Tools the project needs

| tool | version | use |
|---|---|---|
| Python | 3.11 | natep itself; `make` creates `.venv` with `python3 -m venv` |
| KLayout's Python module | from PyPI (`klayout`), installed into `.venv` by `make` | drawing and writing GDS |
| numpy, matplotlib | from PyPI, installed into `.venv` by `make` | re-measuring waveforms, `natep sim` plots |
| Hdl21, sky130-hdl21 | 7.0.0 each, from PyPI, installed into `.venv-hdl21` by `make` under Python 3.11 or 3.12 | the Hdl21 netlister |
| ngspice | 45 | testbenches |
| Magic | 8.3 (seen: 8.3.629) | DRC and extraction |
| Netgen | 1.5 (seen: 1.5.321) | LVS |
| sky130A PDK | under `$PDK_ROOT` (default `/opt/pdk`) | layers, rules and models |
| `signoff` | the machine's sign-off command | `signoff run signoff/NAME.toml` |

On a machine whose `python3` is 3.13 (Debian 13) and that has no Python 3.11 or 3.12,
`make` builds every GDS and netlist with the plain netlister, and `make test` fails in
the Hdl21 equivalence tests, each with the line `Hdl21 cannot run: REASON`. Install
Python 3.12 or 3.11, or give one as `HDL21_PYTHON`, to run them.
