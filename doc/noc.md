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
| delay inverter, 4 per side | `noc_delay` | 0.42/1.09 | 0.84/1.09 |
| driver stage 1 | `noc_drv1` | 1.0/0.15 | 2.5/0.15 |
| driver stage 2 | `noc_drv2` | 2 x 2.0/0.15 | 2 x 5.0/0.15 |
| driver stage 3 | `noc_drv3` | 8 x 2.0/0.15 | 8 x 5.0/0.15 |
| EN synchroniser | `noc_sync2` | the sync2 cell of the primitives, unit sizes | |

The late input of each NAND3 (FB) sits next to its output in the NMOS stack, so it
switches the gate fastest. EN reaches the NANDs only as ENS. The synchroniser is
clocked by CLKINB rising, so ENS rises while CLKIN is low and only the CLKB side fires,
a full half period before the next edge. EN low clears both flops at once.

### Choice of the delay chain

The ff corner at -40 C gives the least gap. There the gap must cover 4 sigma of the
mismatch spread plus 0.1 ns that extraction can take from it (slower driver edges
move CLK's 10% point later), and no more, so that one chain stage at minimum L still
breaks the row. Mismatch at ff -40 C gives a sigma of 20 to 21 ps over 40 samples (see
Characterisation below), so the least nominal gap is 1.5 + 4 x 0.021 + 0.1 = 1.68 ns.

| delay L (um) | gap at ff -40 C (ns) |
|---|---|
| 1.0 | 1.43 |
| 1.09 | 1.70 |
| 1.1 | 1.73 |
| 1.2 | 2.06 |

L = 1.09 um gives 1.70 ns, 0.20 ns over the limit. These figures come from `signoff sim
signoff/noc.toml tran --corner ff --schematic --samples 0 --at temp=-40` on the schematic
built with each L in turn, just before commit 6031fb6 (the 1.09 um figure is the one the
sign-off run below repeats).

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

All figures below come from `signoff run signoff/noc.toml` at commit b6e48bd (the
schematic through the Hdl21 netlister, 1 pF on each phase, 20 MHz, 1.8 V).

| corner | temp (C) | gap CLK to CLKB (ns) | gap CLKB to CLK (ns) | duty CLK (%) | duty CLKB (%) | rise (ns) | fall (ns) | idd_avg (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.880 | 1.880 | 45.59 | 45.97 | 0.304 | 0.207 | 85.6 |
| tt | 27 | 2.041 | 2.042 | 45.22 | 45.65 | 0.296 | 0.233 | 86.2 |
| tt | 125 | 2.225 | 2.225 | 44.79 | 45.26 | 0.288 | 0.275 | 88.7 |
| ss | -40 | 2.095 | 2.095 | 45.05 | 45.53 | 0.344 | 0.229 | 85.4 |
| ss | 27 | 2.275 | 2.275 | 44.64 | 45.17 | 0.333 | 0.260 | 85.9 |
| ss | 125 | 2.473 | 2.473 | 44.16 | 44.76 | 0.322 | 0.310 | 87.2 |
| ff | -40 | 1.699 | 1.698 | 46.04 | 46.35 | 0.268 | 0.188 | 85.9 |
| ff | 27 | 1.853 | 1.853 | 45.70 | 46.04 | 0.262 | 0.209 | 86.8 |
| ff | 125 | 2.032 | 2.032 | 45.28 | 45.66 | 0.260 | 0.244 | 95.6 |

Rise and fall are the slower of CLK and CLKB, which agree within 1 ps. With EN low the
phases stay below 0.22 mV (ff 125 C) in the disable bench.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| gap_clk_clkb | at least 1.5 ns | 1.699 ns | ff -40 C | 0.199 ns |
| gap_clkb_clk | at least 1.5 ns | 1.698 ns | ff -40 C | 0.198 ns |
| gap_clk_clkb_mismatch | at least 1.5 ns | 2.005 ns | tt, sample 16 of 16 | 0.505 ns |
| gap_clkb_clk_mismatch | at least 1.5 ns | 1.995 ns | tt, sample 3 of 16 | 0.495 ns |
| duty_clk | at least 40% | 44.16% | ss 125 C | 4.16 points |
| duty_clkb | at least 40% | 44.76% | ss 125 C | 4.76 points |
| rise_clk, rise_clkb | at most 1 ns | 0.344 ns | ss -40 C | 0.66 ns |
| fall_clk, fall_clkb | at most 1 ns | 0.310 ns | ss 125 C | 0.69 ns |
| idd_avg | at most 150 uA | 95.6 uA | ff 125 C | 54 uA |
| disabled_clk, disabled_clkb | at most 0.1 V | 0.21 mV | ff 125 C | 0.1 V |
| duty_clk_1v6 (stretch) | at least 40% | 42.76% | ss, 1.6 V | 2.76 points |
| duty_clkb_1v6 (stretch) | at least 40% | 43.49% | ss, 1.6 V | 3.49 points |
| gap_en_step (own) | at least 1.5 ns | 1.698 ns | ff | 0.198 ns |
| runts_en_step (own) | exactly 0 | 0 | tt, ss, ff | |
| disabled_en_fall (own) | at most 0.1 V | 5.9 uV | ss | 0.1 V |

The sign-off simulates mismatch at tt only. At ff, `signoff sim signoff/noc.toml tran
--corner ff --schematic` at commit 59f9c9b gave 16 samples from 1.665 to 1.717 ns
(CLK to CLKB) and from 1.656 to 1.753 ns (CLKB to CLK), all over the limit.

The re-measurement agreed with every `.meas` figure of the 28 tran runs of that
sign-off within 0.089 ps and 0.018%.

## Characterisation

`natep sim noc --corners tt,ss,ff --temps -40,27,125 --mc 40 --seed 11 --jobs 2` ran the
tran and disable benches 40 times at each corner and temperature, with mismatch, on the
schematic of commit 6031fb6 (natep sim of commit b8c8460). No run failed.

| corner, temp | gap CLK to CLKB, mean / sigma / least (ns) | gap CLKB to CLK, mean / sigma / least (ns) |
|---|---|---|
| tt, 27 C | 2.040 / 0.021 / 1.995 | 2.041 / 0.022 / 2.000 |
| ss, 125 C | 2.471 / 0.021 / 2.430 | 2.473 / 0.024 / 2.432 |
| ff, -40 C | 1.697 / 0.020 / 1.651 | 1.698 / 0.021 / 1.659 |

Over the 120 samples of each corner (three temperatures) the least gap is 1.827 ns at tt, 2.036 ns at ss
and 1.651 ns at ff, each at -40 C. The least duty is 44.02% (CLK, ss), the slowest edge
0.347 ns (CLKB rise, ss) and the highest current 96.0 uA (ff).

## Corner crossings

The crossings run the tran bench outside CI with `signoff sim
signoff/noc-crossings.toml tran --corner CORNER --schematic --samples 0`, at commit
b6e48bd.

| crossing | gap (ns) | duty CLK / CLKB (%) | rise / fall (ns) | idd_avg (uA) |
|---|---|---|---|---|
| ss_cold (ss, -40 C, 1.8 V) | 2.095 | 45.05 / 45.53 | 0.344 / 0.229 | 85.4 |
| ff_hot_1v6 (ff, 125 C, 1.6 V) | 2.524 | 44.20 / 44.64 | 0.297 / 0.275 | 82.9 |

Every row holds at both. The passive crossings (ss with low and ff with high resistors
and capacitors) are not run, because the kit's res and cap corners change only its
resistors and capacitors and the NOC holds none (Design review of the NATEP plan, DR19).

## Hand estimates and planted faults

The supply current is f x VDD x C, where C is the two 1 pF loads plus the gate and
overlap capacitance of every switching node, taken from the kit's tt oxide thickness
and overlap constants, with the drain overlap counted twice (Miller). The block's own
nodes come to 380 fF. At tt 27 C this gives 85.7 uA against 86.2 uA simulated, and
13.7 uA against 14.2 uA for the block's own part (`tests/test_noc_idd.py`).

With one CLKB-side delay inverter at L = 0.15 um (`tests/faults/delay_min_l.patch`), the
schematic at ff -40 C gives gap_clk_clkb = 1.027 ns, a loss of 0.672 ns, and leaves
gap_clkb_clk at 1.700 ns. The run was `signoff sim signoff/noc.toml tran --corner ff
--schematic --samples 0` on a patched copy at commit b6e48bd. The fault's loss is more
than three times the ff margin, so the row catches it.

With EN taken straight to the NANDs (`tests/faults/en_direct.patch`), en_step at ff
gives 7 runts (pulses 1.3 to 2.4 ns wide, where EN rises 1.2 or 2.0 ns before a CLKIN
edge and after the EN low pulses), so runts_en_step fails. Its least gap, 1.697 ns,
still meets gap_en_step at ff. These runs were made on a patched copy with the en_step
deck of commit 9bd131b. An earlier version of the deck, whose EN low pulses ended 0.8 ns
before a CLKIN rise, gave with the same patch a gap of -0.105 ns and 3 runts at ss, and
4 runts at tt.

## Not done yet

- The layout is a stub, so nothing is extracted, and drc, lvs and pex are not run.
- The jitter rows wait for the jitter bench.
- Mismatch is judged at tt only by the sign-off. The other corners' mismatch figures
  above come from `natep sim`, which judges nothing.
