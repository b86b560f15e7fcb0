# Non-overlapping clock generator (NOC)

The NOC turns one clock, CLKIN, into two phases, CLK and CLKB, that are never high
together. It drives the two clock lines of an EEPROM charge pump, 1 pF each, at
20 MHz. EN low holds both phases low once the supply has settled. While the supply
ramps up from 0 V, or returns from a dip far below the logic's working range, both
phases rise with the supply even with EN low, because EN acts only at the NAND3
inputs and the delay chains and drivers have no reset. The NOC as built therefore
fails the brown-out monitor's hold_phases row.

The block is drawn whole from the cells of the primitive library. It is clean in
Magic's full DRC and the kit's KLayout deck, matches its schematic in Netgen LVS with
pins and sizes, and meets every binding row of the specification after Magic's RC
extraction at tt, ss and ff, at -40, 27 and 125 C, and over 16 mismatch samples. The
rms jitter of both gaps, from transient noise on every stage, was at most 2.01 ps at
any corner in the twelve runs recorded under Jitter, against the specification's 3 ps. The five faults that the specification
names are planted by the sign-off in copies of the project, and each is caught
(Planted faults below).

## Ports

| port | direction | function |
|---|---|---|
| CLKIN | in | clock, 20 MHz, 50% duty |
| EN | in | high lets the phases run, low holds both low once the supply has settled |
| CLK | out | phase 1, high while CLKIN is high |
| CLKB | out | phase 2, high while CLKIN is low |
| VDD, VSS | supply | 1.8 V |

## Building it

    natep block noc --fclk 20e6 --cload 1p --delay-stages 4 -o build/noc

or from Python:

    from natep import blocks
    noc = blocks.Noc(delay_stages=4, drive=8)
    noc.gds('build/noc.gds')

Both give the same cell, because `--cload 1p` sets `drive` to 8 (one driver output
finger per 125 fF). `--drive N` sets it directly. `make noc` builds the signed-off
cell into `build/noc/` through the Hdl21 netlister.

| parameter | default | range |
|---|---|---|
| `--delay-stages` | 4 | even, 2 .. 16 |
| `--drive` | from `--cload` | 1 .. 32 output fingers |
| `--cload` | 1p | up to 4 pF (32 fingers) |
| `--fclk` | 20e6 | up to 25 MHz |

The 25 MHz limit is set for the default size. Above it the default's gap and edges
leave less than 40% duty, so a higher `--fclk` is refused. Other sizes are not
simulated, and they can fail the specification's gap and duty rows at 20 MHz (a long
chain the duty, a short one the gap).

## Circuit

Each phase has its own side: a NAND3, a chain of inverters and a tapered driver.

    CLKIN ─┬──────────── NAND3(ENS, CLKIN,  FB_B) ─> 4 delay inverters ─> FB_A ─> driver ─> CLK
           └─ INV ─ CLKINB ─ NAND3(ENS, CLKINB, FB_A) ─> 4 delay inverters ─> FB_B ─> driver ─> CLKB
    EN ─> sync2 (two flops clocked by CLKINB, cleared while EN is low) ─> ENS

A phase can rise only after the other side's chain output (FB) has reported that
phase low. The CLK-to-CLKB gap is therefore set by the CLKB side's NAND and chain,
which FB_A releases, and the CLKB-to-CLK gap by the CLK side's. The feedback is taken
ahead of the driver, so the driver's own delay does not add to the gap.

| part | cell | NMOS W/L (um) | PMOS W/L (um) |
|---|---|---|---|
| input inverter | `noc_inv_in` | 2 x 0.84/0.15 | 2 x 1.68/0.15 |
| NAND3, one per side | `noc_nand3` | 1.26/0.15 | 0.84/0.15 |
| delay inverter, 4 per side | `noc_delay` | 0.84/1.05 | 1.68/1.05 |
| driver stage 1 | `noc_drv1` | 1.0/0.15 | 2.5/0.15 |
| driver stage 2 | `noc_drv2` | 2 x 2.0/0.15 | 2 x 5.0/0.15 |
| driver stage 3 | `noc_drv3` | 8 x 2.0/0.15 | 8 x 5.0/0.15 |
| EN synchroniser | `noc_sync2` | the sync2 cell of the primitives, unit sizes | |

The late input of each NAND3 (FB) sits next to its output in the NMOS stack, so it
switches the gate fastest. CLKINB lags CLKIN by the input inverter's delay, which
shortens CLK's high time and lengthens CLKB's by the same amount, and CLKINB also
clocks the synchroniser across the block. The input inverter is therefore four times
the unit cell. On the extracted block with L = 1.15 um this raised CLK's duty at ss
125 C and 1.6 V from 39.30% to 39.88% and cut the difference between the two phases'
duty there from 1.58 to 0.43 points (`signoff sim` runs on the working tree before
commit 5706ae6, with the unit and with the larger inverter). EN reaches the NANDs only as ENS. The synchroniser is
clocked by CLKINB rising, so ENS rises while CLKIN is low and only the CLKB side fires,
a full half period before the next edge. EN low clears both flops at once.

### Choice of the delay chain

The ff corner at -40 C gives the least gap, so the chain is centred there. After
extraction every mismatch sample at ff -40 C should stay at least 15% over the
specification's 1.5 ns, that is at 1.725 ns or more. The gap is traded against duty,
edges, current and jitter only. Duty falls by 0.02 points for every 10 ps of gap, and
the binding duty cases are ss 125 C, at 1.8 V and in the 1.6 V stretch rows.

Extraction adds a lot to this chain: at L = 1.05 um the schematic gave 1.575 ns at
ff -40 C and the extracted block 2.015 ns, 28% more, because the schematic netlist then
carried neither diffusion areas nor wiring and the long-gate stages are weak. The chain
is therefore centred on the extracted block, not on the schematic. Size a chain with
`natep sim noc --extracted`, on the netlist of `signoff extract`.

### Schematic against extracted

Both netlisters now give every MOS its drain and source areas and perimeters (ad, as,
pd, ps) from its drawn strips: 0.29 um at each end of a row and 0.28 um between two
gates, an inner strip split equally between its two gates as Magic splits it, and the
perimeter taken all round the strip. Summed over the NOC, the schematic's areas and
perimeters equal those of the extracted netlist exactly (36.63 um^2 and 313.48 um of
NMOS, 58.61 um^2 and 467.80 um of PMOS). The rest of the difference is wiring, and
nearly all of it sits on the delay chain's nets.

| netlist, ff -40 C | gap CLK to CLKB (ns) | run |
|---|---|---|
| schematic without junctions | 1.720 | `signoff sim signoff/noc.toml tran --corner ff --schematic --samples 0 --at temp=-40`, commit 60674f5 |
| schematic with junctions | 1.794 | the same command, commit 99890e1 |
| the same with the extracted wiring of the 16 gap-path nets lumped to ground | 2.063 | `benches/noc/wiring_caps.py --schematic build/noc/noc.spice -o COPY`, then `benches/noc/tran.sp` on COPY in ngspice at ff -40 C outside the sign-off, commit 99890e1 |
| the same with the chain nets' wiring only (NA, NB, DA1 to DA3, DB1 to DB3, FB_A, FB_B) | 2.069 | as above, the driver nets' lines deleted |
| the same with the driver nets' wiring only (PA1, PA2, PB1, PB2, CLK, CLKB) | 1.791 | as above, the chain nets' lines deleted |
| extracted | 2.080 | `signoff run signoff/noc.toml` on the tree of commit 804ed5d |

Of the 0.360 ns between the first and the last row, the junctions give 0.074 ns (21%)
and the wiring of the chain nets 0.275 ns (76%). The remaining 0.011 ns is wiring
resistance and the driver nets. The schematic with junctions now comes within 13.8% of
the extracted gap. The chain nets carry only 14.5 fF of wiring along one path (NB 2.8,
DB1 to DB3 1.7 each, FB_B 6.7 fF, from `benches/noc/wiring_caps.py`), but each fF there
costs about 19 ps, because the L = 1.05 um inverters that drive them are weak.

| delay L (um) | schematic, ff -40 C (ns) | extracted, ff -40 C (ns) | extracted, ss 125 C (ns) | CLK duty, ss 125 C (%) | CLK duty, ss 125 C, 1.6 V (%) |
|---|---|---|---|---|---|
| 1.0 | 1.43 | 1.838 | 2.699 | 43.54 | 41.99 |
| **1.05** | **1.575** | **2.015** | **2.969** | **43.00** | **41.31** |
| 1.1 | 1.73 | 2.199 | 3.249 | 42.44 | 40.61 |
| 1.15 | 1.891 | 2.390 | 3.541 | 41.86 | 39.88 |

The extracted figures are the CLK-to-CLKB gap and CLK's duty from `signoff sim
signoff/noc.toml tran --corner ff --samples 0 --at temp=-40` and `--corner ss
--at temp=125`, on the layout of commit 5706ae6 built with `Noc(delay_l=L)`, whose
delay inverters were 0.42/0.84 um wide. They were
run on that commit's working tree before it was committed, when the synchroniser's
supply ties still sat on the spines. The CLKB-to-CLK gap agrees within 1.5 ps. The
schematic figures are those of the same command with `--schematic`: 1.575 ns at
commit 5706ae6, 1.891 ns at commit e342b10, and 1.43 and 1.73 ns from runs made before
commit 6031fb6 while the schematic was being written.

L = 1.15 um, chosen on the schematic, gave 2.390 ns after extraction and missed the
1.6 V stretch duty (39.88%). L = 1.05 um keeps 0.515 ns over the limit at ff -40 C
nominal (34%) and 0.290 ns over the 1.725 ns target, more than 9 times the mismatch
sigma of 27 to 32 ps (Characterisation below). The least of 40 mismatch samples stands
0.223 ns over the target. It leaves 3.00 points of duty at ss 125 C and 1.31 points in
the 1.6 V stretch row. L = 1.0 um would leave only 0.113 ns over the target at nominal,
under 4 sigma. The edges and the current come from the driver and the
loads, so the chain hardly moves them. A shorter chain also lowers jitter: against
L = 1.15 um, white noise summed over the chain gives 8% less from the delay ratio
(0.84, under a square root) and 13% less if the weaker drive of the longer gate is
counted (L to the power 1.5).

The delay inverters are twice the unit width, 0.84/1.68 um, for jitter. Their rising
edges, pulled up by the long-gate PMOS, carry most of it (Jitter below). At 0.42/0.84 um
the jitter at ss 125 C was 2.47 ps (CLK to CLKB) and 2.02 ps (CLKB to CLK) against a hand
estimate of 2.09 ps, over the 2.0 ps that the design aims at. That run was `signoff sim
signoff/noc.toml jitter --corner ss` on commit 468d4d6 with the jitter bench of commit
92c83a2 added, at NT = 20 ps. Twice the width halves S / I^2 at about the same
transition time. The same command on the wider chain gave 1.41 and 1.62 ps against a
hand estimate of 1.31 ps (NT = 25 ps, on the tree of commit 92c83a2 before it was
committed). With the wider chain the least gap rose from 2.015 to 2.080 ns at ff -40 C,
and the gap at ss 125 C fell from 2.969 to 2.750 ns, so CLK's duty there rose from
43.00 to 43.44%.

The delay fault (one CLKB-side chain inverter at L = 0.15 um) must never set this
margin. It is run on each new chain and is either caught or listed as a miss
(Planted faults below).

## Layout

The block is 65.7 um by 32.8 um (2,154 um^2). Side B, which drives CLKB, lies above a
horizontal axis and side A, which drives CLK, is its mirror image below it: one side
cell is placed twice, so every wire of one phase has its twin in the other. CLK and
CLKB each have 67.2 um of wiring on li and the metals.

| region | contents |
|---|---|
| each side, left to right | the NAND3 alone; the four delay inverters abutted inside a p+ ring on VSS and an n+ ring on VDD; the first driver stage alone and the second and third abutted, inside their own pair of rings |
| channel between the sides | met3 tracks for ENS, CLKIN, CLKINB and the two feedback wires, met2 drops from the NAND inputs |
| left column | the input inverter and the synchroniser, with ENS leaving on the axis |
| supplies | met4: a VDD spine at the left edge with straps along the top and bottom edges, a VSS spine with a bus on the axis tied to both sides |

The p+ ring collects the holes that the driver's edges push into the substrate and the
n+ ring, in its own n-well 840 nm wide, the electrons. Around the delay chain the same
pair keeps substrate noise off the slow nodes. Each ring ties to the body net that it
encloses (p+ to VSS, n+ to VDD) and adds no port. Inside the rings the VSS rails run
on met1 into the p+ ring, and the VDD rails cross the p+ ring on met2 to the n+ ring.
Every stage drives the next on met1, and the NAND output, the feedback and the driver
output leave the rings on met2. FB_A and FB_B cross the channel at different points,
but both run monotonically from the chain to the other side's NAND, so their lengths
are equal.

| pin | layer | place |
|---|---|---|
| CLKIN, EN | met3 | left edge |
| CLK, CLKB | met2 | right edge, below and above the axis |
| VDD, VSS | met4 | VDD spine at the left edge, VSS bus on the axis |

`tests/test_noc_layout.py` checks that every port is labelled once in the top cell and
no label stands in a subcell, that CLK and CLKB have the same wiring within 5%, and that
each of the eight rings is on the net of the body rail that it encloses, at the default
sizes and at the limits of each parameter. DRC, LVS and PEX run on the default block and
on two corners of the generator's range (Sizes below).

### Sizes

`natep block noc` takes 2 to 16 delay stages and 1 to 32 driver fingers. Besides the
default, two corners of that range are signed off for DRC, LVS and PEX, with no bench
(`make noc` builds all three):

| cell | arguments | size (um) | area (um^2) | extracted wiring (fF) |
|---|---|---|---|---|
| noc | `--delay-stages 4 --cload 1p` (drive 8) | 65.695 x 32.79 | 2154.1 | 208.6 |
| noc_d2_f1 | `--delay-stages 2 --drive 1` | 58.455 x 32.79 | 1916.7 | 170.8 |
| noc_d16_f32 | `--delay-stages 16 --drive 32` | 101.395 x 32.79 | 3324.7 | 389.4 |

The areas and wiring come from the `signoff run signoff/noc.toml` of
`taskset -c 2-5 make test` at commit a2eb091, where LVS matched 106, 98 and 154 devices.
Each corner has a name of its own, so that its subcells do not clash with the default's
in one library. Only the default is simulated.

### Guard-ring check

    natep check rings build/noc/noc.gds --expect tests/cases/rings/noc.toml

The check reads the GDS alone. A ring is a closed loop of tap on which li and met1 are
closed all round and licon and mcon cuts are never more than 1 um apart, lying wholly
in psdm (p+) or nsdm (n+). `tests/cases/rings/noc.toml` holds what the design sets and
nothing tied to one size: p+ around NMOS and n+ around PMOS, and two groups, each found
by the gates that only it has and each held in a p+ ring inside an n+ ring.

| group | found by | rings, innermost first |
|---|---|---|
| delay chain | gates at least 0.5 um long (the delay stages are 1.05 um, every other gate 0.15 um) | p+ inside n+ |
| driver | gates at least 2 um wide (every other gate is at most 1.68 um) | p+ inside n+ |

Every device inside a group's innermost ring belongs to the group and must sit, with its
whole diffusion, inside a ring of its kind, so the driver's first-stage NMOS (1 um) is
checked there. A missing ring gives one line that begins `guard ring missing` and exit
status 1, and an unreadable GDS or expectation file gives one line and exit status 2.
The check prints the counts that it found:

| cell | delay chain | driver | rings |
|---|---|---|---|
| noc (4 stages, drive 8) | 16 MOS devices | 44 | 8 |
| noc_d2_f1 (2 stages, drive 1) | 8 | 12 | 8 |
| noc_d16_f32 (16 stages, drive 32) | 64 | 164 | 8 |

`tests/test_rings.py` builds all three with `natep block noc` and checks these counts
against each cell's parameters, and applies the ring-deleted patch at each size. The
chain must stay the only gates 0.5 um long or more, and the driver the only ones 2 um
wide or more; a `delay_l` under 0.5 um (settable from Python only) leaves the chain
group without a gate, which the check reports as a failure. The NAND3, the input
inverter and the synchroniser have no ring and are not checked.

## Benches

The benches are plain ngspice decks, except jitter, which is a command.
`benches/noc/make_noc.py` writes tran.sp and disable.sp, and `benches/noc/make_en_step.py`
writes en_step.sp.

| bench | stimulus | figures |
|---|---|---|
| tran | EN low to 20 ns, CLKIN falling at 25 ns, so ENS rises at 75 ns. One settling period, then 3 measured periods from 125 ns. | gaps, duty, edges, idd_avg, each the worst measured period |
| disable | EN low throughout, CLKIN running for 4 periods | v_clk_max, v_clkb_max |
| jitter (`benches/noc/jitter.py`) | tran's stimulus with a seeded noise source on every stage net, 2 settling and 24 measured periods, then the same with the sources at zero over 3 periods (Jitter below) | gap_clk_clkb_rms, gap_clkb_clk_rms (ps), periods, floor_ratio, hand_ratio |
| en_step | 18 EN cases placed against the CLKIN edges, every one at every corner: the rises 0.4, 0.8, 1.2 and 2.0 ns before each CLKIN edge and on a CLKINB edge, the rise and the fall mid-way through each half period, the falls with CLKIN stopped high and low, and the EN low pulses of 1, 3 and 10 ns | gap_min_ns, runts, v_disabled_max |

The rises before the CLKIN edges were shared out over the corners, three to each, while
en_step ran at a 10 ps step: one deck with all 18 cases at each corner took 49
core-minutes then (Design review, DR16). At the 50 ps step a deck of all 18 cases
runs in about 6 minutes of one core (Cost below), and `taskset -c 2-5 make test` stayed
within 40 minutes with it, so every corner runs all of them again.

The largest internal step is 35 ps in tran, and 50 ps in disable and en_step. Against
10 ps, 35 ps moved tran's gaps by at most 1 ps, its edges by 2 ps and idd_avg by 0.15%
at tt 27 C, ss 125 C and ff -40 and 125 C, and each run took a third of the time. 50 ps
moved en_step's least gap by 0.5 to 2 ps at the three corners, and the disabled
phases by under 0.5 uV. The runs were the sign-off decks of commit 468d4d6 with only
the step changed. The time saved pays for the jitter runs.

### Cost

Wall minutes of every run of each bench, summed, from the start and end times of its
log in the sign-off's run folders. Before: `signoff run signoff/noc.toml` on 8 cores on
the tree of commit 804ed5d, with up to about 8 runs at once and other work on the
machine. After: `taskset -c 6,7 signoff run signoff/noc.toml -j 2` on the tree of commit
a2eb091, two runs at once on two cores of their own.

| bench | runs | before (min) | after (min) | change |
|---|---|---|---|---|
| tran | 29 | 17.72 | 13.45 | only the figures' vectors saved |
| disable | 9 | 3.01 | 2.31 | only the figures' vectors saved |
| en_step | 3 | 8.53 | 16.98 | every case at every corner (18 against 12 a corner) |
| jitter | 3 | 57.98 | 60.31 | NT 20 ps at ff (was 15 ps) |
| post scripts | 32 | 0.10 | 0.07 | |
| all | | 87.3 | 93.1 | |

The two runs differ in load, so compare runs within a column first. In the after run the
tt and ss noisy jitter transients, unchanged, took 926 and 1030 s against 872 and 910 s
before, so that run's machine was 6 to 13% slower. ff's noisy transient still fell from
1140 to 1060 s, and tran, with fewer vectors kept, from 17.7 to 13.5 minutes. The en_step
cases cost about twice their share before. The jitter runs are 65% of the sign-off's
simulation time. Saving only the figures' vectors was measured on its own at ff -40 C
(tran on the extracted block, 32.3 s against 31.1 s, 217 MB against 139 MB, every figure
the same). The ff jitter figure at 20 ps is a new draw of the same noise, not the same
numbers: 0.50 and 0.70 ps against 0.56 and 0.69 ps at 15 ps, within the 15% standard
error of a 24-period figure, with the floor at 0.053 of it.

The tran bench saves v(clk), v(clkb) and i(vdd) in `tran.raw`. Its post script,
`benches/noc/remeasure.py`, measures every figure again with numpy and fails when a
time differs by more than 5 ps or a duty or current by more than 0.5%. The en_step
figures come from its post script, `benches/noc/en_step_post.py`.

The bench integrates the supply current with ngspice's `integ` function, which sums
trapezoids over every time point, and reads the charge at each period's ends. `meas
integ` is not used, because it switches to Simpson's rules wherever three steps are
equal, which is most of a run at the 35 ps step, and the current spike of a CLKIN edge
is narrower than a step. At ff -40 C and 1.6 V it read idd_avg 0.69% low, 77.55 uA
against numpy's 78.09 uA, and failed the re-measurement (`signoff sim signoff/noc.toml
tran --corner ff --schematic --samples 0 --at temp=-40` at commit 60674f5). The same
deck with a 5 ps step, run in ngspice outside the sign-off, gave 78.09 uA both ways,
so the `meas integ` figure was the wrong one. With the trapezoids the bench reads
78.086 uA at 35 ps, within 0.0002% of numpy
(`tests/test_remeasure.py::test_ff_1v6_supply_current_agrees_with_numpy`). The tables
below were read with `meas integ`. In `signoff run signoff/noc.toml` on the tree of
commit 804ed5d the worst idd_avg (ff 125 C) reads 103.48 uA against their 103.6 uA.

## Figures after extraction

All figures below come from `signoff run signoff/noc.toml -j 6` at commit 92c83a2
(SIGNOFF PASS, 20 min 38 s): the layout extracted by Magic with wiring resistance and
capacitance, 1 pF on each phase, 20 MHz, 1.8 V. The sign-off runs ngspice with the KLU
solver (`[spice] options` of `signoff/noc.toml`), because the extracted block has about
3,600 nodes and one tran run took five times as long with the default solver.

| corner | temp (C) | gap CLK to CLKB (ns) | gap CLKB to CLK (ns) | duty CLK (%) | duty CLKB (%) | rise (ns) | fall (ns) | idd_avg (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.256 | 2.255 | 44.60 | 44.86 | 0.519 | 0.323 | 92.8 |
| tt | 27 | 2.386 | 2.385 | 44.31 | 44.60 | 0.499 | 0.351 | 93.6 |
| tt | 125 | 2.535 | 2.535 | 43.97 | 44.28 | 0.483 | 0.395 | 96.3 |
| ss | -40 | 2.453 | 2.453 | 44.11 | 44.41 | 0.568 | 0.347 | 92.6 |
| ss | 27 | 2.592 | 2.591 | 43.80 | 44.14 | 0.545 | 0.382 | 93.2 |
| ss | 125 | 2.750 | 2.750 | 43.44 | 43.80 | 0.521 | 0.431 | 94.8 |
| ff | -40 | 2.080 | 2.079 | 45.04 | 45.26 | 0.472 | 0.302 | 92.9 |
| ff | 27 | 2.201 | 2.201 | 44.77 | 45.02 | 0.458 | 0.325 | 94.1 |
| ff | 125 | 2.346 | 2.345 | 44.43 | 44.71 | 0.450 | 0.362 | 103.6 |

Rise and fall are those of CLK; CLKB's agree within 1.3 ps. With EN low the phases stay
below 0.38 mV (ff 125 C) in the disable bench.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| gap_clk_clkb | at least 1.5 ns | 2.080 ns | ff -40 C | 0.580 ns |
| gap_clkb_clk | at least 1.5 ns | 2.079 ns | ff -40 C | 0.579 ns |
| gap_clk_clkb_mismatch | at least 1.5 ns | 2.355 ns | tt, sample 7 of 16 | 0.855 ns |
| gap_clkb_clk_mismatch | at least 1.5 ns | 2.352 ns | tt, sample 12 of 16 | 0.852 ns |
| duty_clk | at least 40% | 43.44% | ss 125 C | 3.44 points |
| duty_clkb | at least 40% | 43.80% | ss 125 C | 3.80 points |
| rise_clk, rise_clkb | at most 1 ns | 0.568 ns | ss -40 C | 0.432 ns |
| fall_clk, fall_clkb | at most 1 ns | 0.431 ns | ss 125 C | 0.569 ns |
| idd_avg | at most 150 uA | 103.6 uA | ff 125 C | 46.4 uA |
| jitter_gap_clk_clkb | at most 3 ps | 1.27 ps | ss | 1.73 ps |
| jitter_gap_clkb_clk | at most 3 ps | 1.80 ps | ss | 1.20 ps |
| disabled_clk, disabled_clkb | at most 0.1 V | 0.38 mV | ff 125 C | 0.1 V |
| duty_clk_1v6 (stretch) | at least 40% | 41.76% | ss, 1.6 V | 1.76 points |
| duty_clkb_1v6 (stretch) | at least 40% | 42.19% | ss, 1.6 V | 2.19 points |
| gap_en_step_tt, _ss, _ff (own) | at least 1.5 ns | 2.383, 2.749, 2.079 ns | tt, ss, ff | 0.579 ns at ff |
| runts_en_step_tt, _ss, _ff (own) | exactly 0 | 0 | tt, ss, ff | |
| disabled_en_fall_tt, _ss, _ff (own) | at most 0.1 V | 3.6, 11, 3.4 uV | tt, ss, ff | 0.1 V |
| gap_clk_clkb_ff (own) | at least 1.5 ns | 2.080 ns | ff -40 C | 0.580 ns |
| jitter_floor (own) | at most 0.1 | 0.049 | ff | 0.051 |
| jitter_hand_tt (own) | 0.667 to 1.5 | 1.22 | tt | 0.28 |

The jitter rows of this run used NT = 20 ps at ff as well; at commit 3f11719 ff runs
at 15 ps (Jitter below).

The sign-off simulates mismatch at tt only. The ff figures under mismatch come from
`natep sim --extracted` (Characterisation below). The re-measurement agreed with every
`.meas` figure of the 28 tran runs within 0.095 ps and 0.126%, the latter in idd_avg,
whose integral over the coarser time points differs most between ngspice and numpy.

## Jitter

The gaps move a little from period to period with the devices' own noise. The `jitter`
bench (`benches/noc/jitter.py`) measures this on the extracted block, once at each of
tt, ss and ff, in four steps:

1. `benches/noc/noise_op.sp` holds each stage kind at its switching point, with its
   switching input tied to its output, and runs `.noise` with a unit current into that
   node. The noise referred to that current (inoise) is then the stage's noise current
   density S. Its white level is the least value between 100 MHz and 10 GHz. Below that
   band the short-gate stages carry flicker noise up to about 1 GHz, and above it the
   density rises again.
2. The bench finds the 16 stage nets of the two gap paths (each side's NAND, four delay
   inverters and three driver stages) in the extracted netlist and adds
   `I 0 NET dc 0 trrandom(2 NT 0 NA 0)` on each, inside a copy of the cell, with
   NA = sqrt(S / (2 NT)). A stage net that is missing stops the bench with a non-zero
   exit. The command log lists S and NA of each stage kind at its corner.
3. The transient is that of tran: EN low to 20 ns, ENS rising at 75 ns, then 2 settling
   periods and 24 measured ones, saving only CLK and CLKB. The figure is the sample
   standard deviation of each gap over the 24 periods. A second run with every source
   at zero amplitude, and so with the same time points, gives the simulator's own floor
   over 3 periods, which the row jitter_floor holds under a tenth of the noisy figure.
4. The quiet run also saves the stage nets. Their 10-90% transition times give the hand
   estimate sigma_t^2 = sum of S dt / (2 I^2) over the stages of each gap, with I the
   stage's current into an output at VDD/2 with its input at the rail (`noise_op.sp`).
   The row jitter_hand_tt holds their ratio at tt within a factor of 1.5 (Figures
   below).

The input inverter and the synchroniser carry no source, because they settle long
before either gap starts. Only white noise is injected. The flicker noise of the
short-gate stages, which would move the gaps slowly over many periods, is not modelled.

### Seeded sources

The sources are ngspice's Gaussian `trrandom`, not `trnoise`, because ngspice 45 draws
trnoise afresh on every run whatever the seed (`.options seed`, `setseed` before
`source` and `set rndseed` in `.spiceinit` were each tried, and a second run gave other
values each time). A jitter figure made with trnoise is therefore a random draw, and
could not gate CI. trrandom repeats exactly for a given seed.
`tests/test_noise.py::test_stand_in_repeats_with_its_seed` feeds a 1 kOhm, 50 fF node
from one source (S = 1e-24 A^2/Hz, NT = 20 ps, so NA = 158.1 nA) and reads 70.069421 uV
rms twice with seed 11, and 70.386103 uV with seed 12, against the hand value
sqrt(S / (4 g C)) = 70.71 uV. Half the NA reads 35.03 uV and fails the 15% bound.

Each corner has its own seed, written in the bench's command in `signoff/noc.toml`
(`--seeds tt=11,ss=12,ff=13`). The bench gives it to ngspice as `setseed N` just
before each tran, not as `.options seed=N`, because ngspice keeps the first
`.option seed` of a deck and the sign-off header, included first, already sets one.
With `.option seed=1` followed by `.options seed=7`, a run gave seed 1's values.

A fixed seed makes the figure repeat, not exact. It is still a 24-period estimate
with about 15% standard error (1/sqrt(2 x 23)) about its expectation, and another seed
gives another figure. The design aims at 2.0 ps at every corner, so that no seed is
likely to cross the specification's 3 ps.

### Sample time

trrandom holds each value for NT, so its density is 2 NA^2 NT at low frequency and
falls as sinc^2 of f NT above, with its first null at 1 / NT. trnoise holds the same
samples but interpolates between them, so it has the same low-frequency density and
falls faster. The sizing NA = sqrt(S / (2 NT)) holds for both. NT is one value for
every source of a run, so that the breakpoints coincide.

The static case checks the sizing at each corner: each stage kind held at its
switching point, loaded by its next stage's input (drv3 by 1 pF), with its source. The
transient rms of its output over 100,000 samples on the NT grid must equal, within 15%,
the square root of the integral of S x |Z|^2 from .noise, where |Z| is the node's
impedance that `.noise` reports (`tests/test_noise_static.py`, at each corner's NT and
seed). A source twice too large gives ratios of 1.75 to 1.94 and fails.

| corner | seed | lowest ratio at 15 ps | 20 ps | 25 ps | NT |
|---|---|---|---|---|---|
| tt | 11, 101, 102 | 0.991 (delay, drv3) | 0.989 (drv2) | 0.983 (drv2) | 20 ps |
| ss | 12, 101, 102 | 0.986 (delay) | 0.988 (delay, drv2) | 0.983 (drv2) | 20 ps |
| ff | 13, 101, 102 | 0.991 (drv3) | 0.986 (drv2) | 0.978 (drv2) | 20 ps |

The table comes from `benches/noc/noise_sweep.py --corner CORNER --nt 15,20,25
--seeds S,101,102`, S being the corner's jitter seed, on the tree of commit 804ed5d,
and gives the lowest ratio over the five stage kinds and three seeds. The highest was
1.017. The same sweep with trnoise (commit a1ab443, 50,000 samples a run) gave lowest
ratios of 0.873, 0.887 and 0.866 at 20 ps, and 0.840 at ff and 25 ps, because its
interpolation cuts the density near the driver stages' poles at about 2.5 GHz, and ff
ran at 15 ps for that reason. With trrandom every corner passes at 25 ps with room to
spare, so ff runs at 20 ps like tt and ss since commit bd127cb, which shortens its noisy
run, the longest of the sign-off, from 1140 s to about 930 s of one core. 25 ps was
tried and not taken. At ff it cut the noisy run to 722 s, but the simulator's own floor
rose to 0.082 of the noisy figure, close to the tenth that jitter_floor allows
(`signoff sim signoff/noc.toml jitter --corner ff` with NT 25 ps on the tree of commit
99890e1; at 20 ps the same command gave a floor of 0.053).

### Figures

| corner | NT (ps) | CLK to CLKB (ps) | CLKB to CLK (ps) | floor (ps) | hand estimate (ps) | simulated / hand | run |
|---|---|---|---|---|---|---|---|
| tt 27 C | 20 | 1.20 | 0.91 | 0.042, 0.008 | 0.87 | 1.22 | sign-off, commit 92c83a2, trnoise |
| ss 125 C | 20 | 1.27 | 1.80 | 0.012, 0.013 | 1.31 | 1.19 | sign-off, commit 92c83a2, trnoise |
| ff -40 C | 20 | 0.64 | 0.73 | 0.027, 0.035 | 0.53 | 1.28 | sign-off, commit 92c83a2, trnoise |
| ff -40 C | 20 | 0.68 | 0.72 | 0.027, 0.035 | 0.53 | 1.31 | `signoff sim ... jitter --corner ff`, commit 92c83a2, trnoise |
| ff -40 C | 15 | 0.76 | 0.61 | 0.013, 0.032 | 0.53 | 1.29 | `signoff sim ... jitter --corner ff`, commit 3f11719, trnoise |
| tt, ss, ff | 20, 20, 15 | 0.75, 1.16, 0.60 | 0.97, 1.52, 0.74 | as above | 0.87, 1.31, 0.53 | 1.00, 1.03, 1.26 | `.ci/run` on a clean clone, commit 02a2021, trnoise |
| tt, ss, ff | 20, 20, 15 | 0.92, 1.48, 0.72 | 0.93, 1.62, 0.68 | as above | 0.87, 1.31, 0.53 | 1.07, 1.18, 1.31 | `taskset -c 0,1 make test`, commit 02a2021, trnoise |
| tt, ss, ff | 20, 20, 15 | 1.03, 2.01, 0.58 | 0.93, 1.48, 0.66 | as above | 0.87, 1.31, 0.53 | 1.13, 1.35, 1.16 | `.ci/run` on a clean clone, commit 057a992, trnoise |
| tt, ss, ff | 20, 20, 15 | 0.98, 1.98, 0.56 | 0.83, 1.50, 0.69 | 0.042 and 0.008, 0.012 and 0.013, 0.013 and 0.032 | 0.87, 1.31, 0.53 | 1.04, 1.34, 1.18 | `signoff run signoff/noc.toml` on the tree of commit 804ed5d, trrandom, seeds 11, 12 and 13 |
| tt, ss, ff | 20, 20, 20 | 0.98, 1.98, 0.50 | 0.83, 1.50, 0.70 | 0.042 and 0.008, 0.012 and 0.013, 0.027 and 0.035 | 0.87, 1.31, 0.53 | 1.04, 1.34, 1.14 | `taskset -c 2-5 make test` at commit a2eb091, trrandom, seeds 11, 12 and 13, junction areas in the stage cells of `.noise` |

The rows marked trnoise are draws that no seed repeats. The last row is the figure
that CI now reproduces. Its worst figure, 1.98 ps at ss (CLK to CLKB), is 1.02 ps under
the specification and just under the 2.0 ps aimed at. The ten ss figures average
1.58 ps and reach 2.01 ps, and spread as a 24-period estimate should. The floor is at
most 0.053 of the noisy figure (ff, 15 ps), against the tenth that the row jitter_floor
allows.

The hand estimate sums, over the 11 stage edges from the common feedback net to each
phase, S dt / (2 I^2). At tt the four delay edges give 0.85 ps of the 0.87 ps, summed in
quadrature, and the two rising ones 0.83 ps: they are the slowest edges, on the weakest
pull-up. In the runs above the simulated figure is 1.00 to 1.35 times the estimate, never below
it, which is expected, because I is the stage's full on-current, while the stage is
still turning on when its output crosses. The comparison at tt is the own row
jitter_hand_tt, which gates now that the seeded figure repeats (1.04 in the last row).

One jitter run at ff took 21 min 40 s on one core while other runs shared the machine,
most of it in the noisy transient. tt and ss at 20 ps take about three quarters of that.
The bench allows 90 minutes (`minutes` in `signoff/noc.toml`), because `make test`
shares two cores among up to five processes.

## Characterisation

`natep sim noc --extracted --corners ff --temps -40 --mc 40 --seed 11` ran the tran and
disable benches 40 times at ff -40 C with mismatch, on the netlist that `signoff
extract signoff/noc.toml noc` wrote from the layout of commit 5706ae6, whose delay
inverters were half as wide as now, with the 10 ps step. It has not been run on the
wider chain. No run failed.
It took 41.9 minutes on two ngspice processes while other runs shared the machine.

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| gap CLK to CLKB (ns) | 2.019 | 0.027 | 1.967 | 2.082 |
| gap CLKB to CLK (ns) | 2.025 | 0.032 | 1.948 | 2.100 |
| duty CLK (%) | 45.14 | 0.09 | 44.92 | 45.42 |
| rise CLK (ns) | 0.471 | 0.001 | 0.469 | 0.474 |
| idd_avg (uA) | 90.16 | 0.02 | 90.12 | 90.19 |

Every sample keeps at least 1.948 ns, 0.223 ns over the 1.725 ns that the design aims
at and 0.448 ns over the specification. The extracted block has one mismatch draw per
finger, as drawn, and its gap sigma is 27 to 32 ps against 22 ps on the schematic of
the earlier chain (L = 1.15 um, `natep sim noc --corners ff --temps -40 --mc 40 --seed
11` at commit e342b10).

## Corner crossings

The crossings run the tran bench on the extracted block outside CI with `signoff sim
signoff/noc-crossings.toml tran --corner CORNER --samples 0`, at commit 92c83a2.

| crossing | gap CLK to CLKB / CLKB to CLK (ns) | duty CLK / CLKB (%) | rise / fall (ns) | idd_avg (uA) |
|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.8 V) | 2.453 / 2.453 | 44.11 / 44.41 | 0.568 / 0.347 | 92.6 |
| ff_hot_1v6 (ff, 125 C, 1.6 V) | 2.966 / 2.966 | 43.09 / 43.41 | 0.495 / 0.399 | 89.7 |

Every row holds at both. The passive crossings (ss with low and ff with high resistors
and capacitors) are not run, because the kit's res and cap corners change only its
resistors and capacitors, not its transistors or the extracted wiring, and the NOC
holds no kit passive (Design review of the NATEP plan, DR19).

## Hand estimates

The supply current is f x VDD x C, where C is the two 1 pF loads plus the gate and
overlap capacitance of every switching node, taken from the kit's tt oxide thickness
and overlap constants, with the drain overlap counted twice (Miller). The block's own
nodes come to 471 fF in the signed-off circuit. At tt 27 C this gives 88.95 uA against
88.89 uA simulated on the schematic, and 16.95 uA against 16.89 uA for the block's own
part (`pytest tests/test_noc_idd.py -s` at commit 804ed5d). The agreement within 0.1%
is partly chance. The estimate leaves out junction capacitance and the crowbar current
of the slow delay edges, which add to the current, and takes the full oxide
capacitance of every gate and twice each drain overlap, which overstate it. Since the
schematic carries junction areas (commit 99890e1) it gives 89.86 uA, and 17.86 uA for
the block's own part, 5% over the estimate. The test holds the estimate to 20% of the
whole and 25% of the block's own part.

## Planted faults

`signoff run signoff/noc.toml` plants each fault of the specification in a copy of the
project, remakes the block there with `make noc` and runs the check that must fail.
Each patch in `tests/faults/` says in its first lines that it is a deliberate test bug.

| fault | patch | caught by | what it gave |
|---|---|---|---|
| one inverter of the CLKB side's delay chain at L = 0.15 um, in the schematic and the layout | `delay_min_l.patch` | spec, row gap_clk_clkb_ff | gap_clk_clkb 1.349 ns at ff -40 C, against 2.080 ns without the fault |
| CLK shorted to CLKB by a met2 bar across the channel | `clk_short.patch` | lvs | `the ports CLK and CLKB are shorted` |
| FB_A's met3 track cut for 1 um, which leaves side B's NAND input C open | `feedback_open.patch` | lvs | 58 nets in the layout against 57 in the schematic, fb_a and fb_b unmatched |
| a poly stub 50 nm from the input inverter's diffusion | `poly_diff.patch` | drc | 5 markers of poly.4 (75 nm) from Magic |
| the driver's p+ ring left out of the side cell, so on both sides | `ring_deleted.patch` | `natep check rings` | `guard ring missing: driver: 21 MOS devices near (58.43, -9.255) um lie in n+ alone, p+ inside n+ expected` and the same at +9.255 um |

The figures come from `signoff run signoff/noc.toml -j 6` with the venv first on PATH
at commit 92c83a2, where the faults check passed with all five caught in 35 s. The
delay fault loses 0.731 ns on the wider chain and is caught with 0.151 ns to spare.
The other four gave the same lines at commit e2a8f57, on the chain of half the width.

Side B, which drives CLKB, sets the CLK-to-CLKB gap, because FB_A rising releases its
NAND. The delay fault therefore draws side B as a cell of its own, with its second chain
stage at L = 0.15 um and the later stages moved up to it inside the rings. The fault
leaves the other gap alone (gap_clkb_clk 2.014 ns at ff -40 C). At commit dd128d1 the
fault named the locked row gap_clk_clkb, which it failed at every ff temperature on
the chain of half the width:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.509 | 1.593 | 1.669 |
| ss | 1.726 | 1.823 | 1.904 |
| ff | 1.332 | 1.411 | 1.495 |

The sign-off runs each fault on one core, and those nine extracted tran runs took 10.5
minutes, so the faults check took 641 s. The fault now names our own row
gap_clk_clkb_ff, the locked row at ff -40 C alone, which takes one run (85 s). The
sign-off runs that row apart from the locked row's ff -40 C point, which costs one more
tran run. On the chain of half the width the loss at ff -40 C was 0.683 ns, caught with
0.168 ns to spare, and at ff 125 C the faulted gap fell only 5 ps under the limit. The same figure came from `signoff sim signoff/noc.toml tran --corner ff
--samples 0 --at temp=-40` on a copy of commit ff01173 with the patch applied.

On the schematic the same patch gives gap_clk_clkb = 0.957 ns against 1.575 ns without
the fault at ff -40 C, a loss of 0.619 ns, and leaves gap_clkb_clk at 1.576 ns (`signoff
sim signoff/noc.toml tran --corner ff --schematic --samples 0 --at temp=-40` on copies of
commit 5706ae6 with and without the patch). On the chain of L = 1.15 um (commit e342b10)
the loss was 0.759 ns on the schematic, and on that of L = 1.09 um (commit b6e48bd)
0.672 ns.

The EN synchroniser has a fault of its own, outside the specification's five, tested by
`tests/test_en_step.py`. With EN taken straight to the NANDs (`tests/faults/en_direct.patch`), the ff share of
the EN steps (en_step_ff, chain of L = 1.05 um) gives 6 runts on the schematic, after the
rises 1.2 ns before both CLKIN edges and 2.0 ns before the rising edge and after each of
the three low pulses, so runts_en_step_ff fails. Its least gap, 1.574 ns, still meets
gap_en_step_ff on the schematic. The run was `signoff sim signoff/noc.toml en_step_ff
--corner ff --schematic --samples 0` on a copy of commit d0af872 with the patch applied.
With all 18 cases in one deck and the chain of L = 1.15 um, en_step at ff gave 7 runts (pulses 1.4 to 2.2 ns wide, where EN rises 1.2 or 2.0 ns before a CLKIN
edge and after the EN low pulses), so runts_en_step fails. Its least gap, 1.881 ns,
still meets gap_en_step at ff. The run was `signoff sim signoff/noc.toml en_step --corner
ff --schematic --samples 0` on a copy of commit e342b10 with the patch applied. On the
earlier chain (L = 1.09 um, deck of commit 9bd131b) it also gave 7 runts, 1.3 to 2.4 ns
wide. An earlier version of the deck, whose EN low pulses ended 0.8 ns before a CLKIN
rise, gave with the same patch a gap of -0.105 ns and 3 runts at ss, and 4 runts at tt.

## Not done yet

- Jitter is simulated with white noise only, at each corner's own temperature, and not
  under mismatch. `natep sim` leaves the jitter bench out, as it does every command bench.
- The ff mismatch characterisation has not been run on the wider delay chain.
- Mismatch is judged at tt only by the sign-off. The ff mismatch figures above come
  from `natep sim --extracted`, which judges nothing.
- DRC and LVS run on the default block only. Other sizes are drawn by the generator's
  tests, which check their labels, wiring balance and ring ties but not their rules.
