# Non-overlapping clock generator (NOC)

The NOC turns one clock, CLKIN, into two phases, CLK and CLKB, that are never high
together. It drives the two clock lines of an EEPROM charge pump, 1 pF each, at
20 MHz. EN low holds both phases low, so the brown-out monitor can stop the pump
while the supply is invalid.

The block exists today as a schematic. Its layout is a stub that holds only the port
names, so every row of the specification is met on the schematic and waits for the
layout in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| CLKIN | in | clock, 20 MHz, 50% duty |
| EN | in | high lets the phases run, low holds both low |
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

Above 25 MHz the gap and the edges leave less than 40% duty, so a higher `--fclk` is
refused.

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
| input inverter | `noc_inv_in` | 0.42/0.15 | 0.84/0.15 |
| NAND3, one per side | `noc_nand3` | 1.26/0.15 | 0.84/0.15 |
| delay inverter, 4 per side | `noc_delay` | 0.42/1.15 | 0.84/1.15 |
| driver stage 1 | `noc_drv1` | 1.0/0.15 | 2.5/0.15 |
| driver stage 2 | `noc_drv2` | 2 x 2.0/0.15 | 2 x 5.0/0.15 |
| driver stage 3 | `noc_drv3` | 8 x 2.0/0.15 | 8 x 5.0/0.15 |
| EN synchroniser | `noc_sync2` | the sync2 cell of the primitives, unit sizes | |

The late input of each NAND3 (FB) sits next to its output in the NMOS stack, so it
switches the gate fastest. EN reaches the NANDs only as ENS. The synchroniser is
clocked by CLKINB rising, so ENS rises while CLKIN is low and only the CLKB side fires,
a full half period before the next edge. EN low clears both flops at once.

### Choice of the delay chain

The ff corner at -40 C gives the least gap, so the chain is centred there. After
extraction every mismatch sample at ff -40 C should stay at least 15% over the
specification's 1.5 ns, that is at 1.725 ns or more. Mismatch gives a sigma of about
22 ps there (40 samples, see Characterisation below), and the wiring that extraction
adds is not known until the block is drawn, so the schematic aims at about 1.9 ns.
The gap is traded against duty, edges, current and jitter only:

- Duty falls by about 0.02 points for every 10 ps of gap. At ss 125 C it is 43.57%
  with L = 1.15 um (44.16% with 1.09 um at commit b6e48bd), and 42.03% in the 1.6 V
  stretch row at ss.
- The edges and the current come from the driver and the loads, so the chain hardly
  moves them (0.3 uA more at ff 125 C).
- A longer chain adds jitter. The chain delay grows with L squared (the gap grew by
  11.3% from 1.09 to 1.15 um, and (1.15 / 1.09)^2 is 1.113). Summed over a chain of
  fixed length, white noise gives an rms jitter that grows as the square root of the
  delay, or as L^1.5 once the lower drive of the longer gate is counted, so 5% to 8%
  more jitter is expected than with 1.09 um. The jitter bench has not been run.

The delay fault (one CLKB-side chain inverter at L = 0.15 um) must never set this
margin. It is run on each new chain and is either caught or listed as a miss.

| delay L (um) | gap at ff -40 C (ns) | run |
|---|---|---|
| 1.0 | 1.43 | before commit 6031fb6 |
| 1.09 | 1.699 | commit e67805e |
| 1.1 | 1.73 | before commit 6031fb6 |
| 1.12 | 1.794 | commit e67805e |
| 1.13 | 1.826 | commit e67805e |
| 1.14 | 1.859 | commit e67805e |
| **1.15** | **1.891** | commit e67805e, repeated by the sign-off at commit e342b10 |
| 1.16 | 1.925 | commit e67805e |
| 1.17 | 1.958 | commit e67805e |
| 1.2 | 2.06 | before commit 6031fb6 |

Each figure is the CLK-to-CLKB gap of `signoff sim signoff/noc.toml tran --corner ff
--schematic --samples 0 --at temp=-40` on the schematic built with that L (`Noc(delay_l=L)`
through the Hdl21 netlister). In the rows of commit e67805e the CLKB-to-CLK gap agrees
within 0.2 ps. The rows marked
"before commit 6031fb6" were run while the schematic was being written, and the rows
marked e67805e on the tree of that commit with only the chain's L changed.

L = 1.15 um gives 1.891 ns nominal, 0.391 ns (26%) over the limit, and the least of 40
mismatch samples is 1.841 ns, 0.116 ns over the 1.725 ns target.

## Benches

The benches are plain ngspice decks. `benches/noc/make_noc.py` writes tran.sp and
disable.sp, and `benches/noc/make_en_step.py` writes en_step.sp.

| bench | stimulus | figures |
|---|---|---|
| tran | EN low to 20 ns, CLKIN falling at 25 ns, so ENS rises at 75 ns. One settling period, then 3 measured periods from 125 ns. | gaps, duty, edges, idd_avg, each the worst measured period |
| disable | EN low throughout, CLKIN running for 4 periods | v_clk_max, v_clkb_max |
| en_step | 18 EN cases placed against the CLKIN edges (rises 0.4, 0.8, 1.2 and 2.0 ns before each edge, on a CLKINB edge, mid-phase, falls with CLKIN running and stopped, EN low pulses of 1, 3 and 10 ns) | gap_min_ns, runts, v_disabled_max |

The tran bench saves v(clk), v(clkb) and i(vdd) in `tran.raw`. Its post script,
`benches/noc/remeasure.py`, measures every figure again with numpy and fails when a
time differs by more than 5 ps or a duty or current by more than 0.5%. The en_step
figures come from its post script, `benches/noc/en_step_post.py`.

## Figures on the schematic

All figures below come from `signoff run signoff/noc.toml` at commit e342b10 (the
schematic through the Hdl21 netlister, 1 pF on each phase, 20 MHz, 1.8 V).

| corner | temp (C) | gap CLK to CLKB (ns) | gap CLKB to CLK (ns) | duty CLK (%) | duty CLKB (%) | rise (ns) | fall (ns) | idd_avg (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.094 | 2.094 | 45.16 | 45.54 | 0.304 | 0.207 | 85.8 |
| tt | 27 | 2.276 | 2.276 | 44.76 | 45.18 | 0.296 | 0.233 | 86.4 |
| tt | 125 | 2.483 | 2.483 | 44.27 | 44.74 | 0.288 | 0.275 | 88.9 |
| ss | -40 | 2.334 | 2.334 | 44.57 | 45.06 | 0.344 | 0.229 | 85.6 |
| ss | 27 | 2.539 | 2.539 | 44.11 | 44.65 | 0.333 | 0.261 | 86.1 |
| ss | 125 | 2.765 | 2.765 | 43.57 | 44.18 | 0.322 | 0.310 | 87.3 |
| ff | -40 | 1.891 | 1.892 | 45.66 | 45.97 | 0.268 | 0.188 | 86.0 |
| ff | 27 | 2.064 | 2.064 | 45.28 | 45.62 | 0.262 | 0.209 | 86.9 |
| ff | 125 | 2.262 | 2.262 | 44.82 | 45.20 | 0.260 | 0.244 | 95.9 |

Rise and fall are the slower of CLK and CLKB, which agree within 1 ps. With EN low the
phases stay below 0.22 mV (ff 125 C) in the disable bench.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| gap_clk_clkb | at least 1.5 ns | 1.891 ns | ff -40 C | 0.391 ns |
| gap_clkb_clk | at least 1.5 ns | 1.892 ns | ff -40 C | 0.392 ns |
| gap_clk_clkb_mismatch | at least 1.5 ns | 2.237 ns | tt, sample 16 of 16 | 0.737 ns |
| gap_clkb_clk_mismatch | at least 1.5 ns | 2.226 ns | tt, sample 3 of 16 | 0.726 ns |
| duty_clk | at least 40% | 43.57% | ss 125 C | 3.57 points |
| duty_clkb | at least 40% | 44.18% | ss 125 C | 4.18 points |
| rise_clk, rise_clkb | at most 1 ns | 0.344 ns | ss -40 C | 0.66 ns |
| fall_clk, fall_clkb | at most 1 ns | 0.310 ns | ss 125 C | 0.69 ns |
| idd_avg | at most 150 uA | 95.9 uA | ff 125 C | 54 uA |
| disabled_clk, disabled_clkb | at most 0.1 V | 0.21 mV | ff 125 C | 0.1 V |
| duty_clk_1v6 (stretch) | at least 40% | 42.03% | ss, 1.6 V | 2.03 points |
| duty_clkb_1v6 (stretch) | at least 40% | 42.76% | ss, 1.6 V | 2.76 points |
| gap_en_step (own) | at least 1.5 ns | 1.891 ns | ff | 0.391 ns |
| runts_en_step (own) | exactly 0 | 0 | tt, ss, ff | |
| disabled_en_fall (own) | at most 0.1 V | 5.9 uV | ss | 0.1 V |

The sign-off simulates mismatch at tt only. The ff figures under mismatch come from
`natep sim` (Characterisation below).

The re-measurement agreed with every `.meas` figure of the 28 tran runs of that
sign-off within 0.093 ps and 0.012%.

## Characterisation

`natep sim noc --corners tt,ss,ff --temps -40,27,125 --mc 40 --seed 11` ran the tran and
disable benches 40 times at each corner and temperature, with mismatch, on the schematic
of commit e342b10 (natep sim of that commit). No run failed. `natep sim noc --corners ff
--temps -40 --mc 40 --seed 11` gives the ff -40 C row alone, with the same figures.

| corner, temp | gap CLK to CLKB, mean / sigma / least (ns) | gap CLKB to CLK, mean / sigma / least (ns) |
|---|---|---|
| tt, 27 C | 2.275 / 0.023 / 2.225 | 2.276 / 0.024 / 2.232 |
| ss, 125 C | 2.764 / 0.023 / 2.718 | 2.765 / 0.025 / 2.721 |
| ff, -40 C | 1.890 / 0.022 / 1.841 | 1.891 / 0.022 / 1.849 |

Over the 120 samples of each corner (three temperatures) the least gap is 2.037 ns at tt,
2.270 ns at ss and 1.841 ns at ff, each at -40 C. The least duty is 43.43% (CLK, ss
125 C), the slowest edge 0.347 ns (CLKB rise, ss -40 C) and the highest current
96.2 uA (ff 125 C). At ff -40 C the least sample stands 0.116 ns above the 1.725 ns that
the extracted block must keep.

## Corner crossings

The crossings run the tran bench outside CI with `signoff sim
signoff/noc-crossings.toml tran --corner CORNER --schematic --samples 0`, at commit
e342b10.

| crossing | gap (ns) | duty CLK / CLKB (%) | rise / fall (ns) | idd_avg (uA) |
|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.8 V) | 2.334 | 44.57 / 45.06 | 0.344 / 0.229 | 85.6 |
| ff_hot_1v6 (ff, 125 C, 1.6 V) | 2.812 | 43.63 / 44.06 | 0.297 / 0.275 | 83.1 |

Every row holds at both. The passive crossings (ss with low and ff with high resistors
and capacitors) are not run, because the kit's res and cap corners change only its
resistors and capacitors and the NOC holds none (Design review of the NATEP plan, DR19).

## Hand estimates and planted faults

The supply current is f x VDD x C, where C is the two 1 pF loads plus the gate and
overlap capacitance of every switching node, taken from the kit's tt oxide thickness
and overlap constants, with the drain overlap counted twice (Miller). The block's own
nodes come to 385 fF. At tt 27 C this gives 85.9 uA against 86.4 uA simulated, and
13.9 uA against 14.4 uA for the block's own part (`tests/test_noc_idd.py` at commit e342b10).

With one CLKB-side delay inverter at L = 0.15 um (`tests/faults/delay_min_l.patch`), the
schematic at ff -40 C gives gap_clk_clkb = 1.133 ns, a loss of 0.759 ns, and leaves
gap_clkb_clk at 1.892 ns. The run was `signoff sim signoff/noc.toml tran --corner ff
--schematic --samples 0 --at temp=-40` on a copy of commit e342b10 with the patch applied.
The row catches the fault, with 0.367 ns to spare. On the earlier chain (L = 1.09 um, commit
b6e48bd) the same fault gave 1.027 ns, a loss of 0.672 ns.

With EN taken straight to the NANDs (`tests/faults/en_direct.patch`), en_step at ff
gives 7 runts (pulses 1.4 to 2.2 ns wide, where EN rises 1.2 or 2.0 ns before a CLKIN
edge and after the EN low pulses), so runts_en_step fails. Its least gap, 1.881 ns,
still meets gap_en_step at ff. The run was `signoff sim signoff/noc.toml en_step --corner
ff --schematic --samples 0` on a copy of commit e342b10 with the patch applied. On the
earlier chain (L = 1.09 um, deck of commit 9bd131b) it also gave 7 runts, 1.3 to 2.4 ns
wide. An earlier version of the deck, whose EN low pulses ended 0.8 ns before a CLKIN
rise, gave with the same patch a gap of -0.105 ns and 3 runts at ss, and 4 runts at tt.

## Not done yet

- The layout is a stub, so nothing is extracted, and drc, lvs and pex are not run.
- The jitter rows wait for the jitter bench.
- Mismatch is judged at tt only by the sign-off. The other corners' mismatch figures
  above come from `natep sim`, which judges nothing.
