# Primitive cells

The primitive library holds two MOS devices, three inverters, two NAND gates, a D flop with clear, the two-flop EN synchroniser, matched pairs, a current mirror, common-centroid arrays, the guard ring, and the resistor, MiM capacitor and PNP devices with their matched arrays, drawn by `natep prim` for the SKY130 PDK.
Every cell is one generator that writes its GDS, its SPICE netlist and a JSON record of its parameters and ports.
`make` builds each cell into `build/prims/NAME/`, and `signoff run signoff/prims.toml` signs them off with DRC, LVS, RC extraction and the benches below, on the extracted netlists.
Sizes are in um.

## Cells

| cell | what it is | command (as `make` builds it) | ports | area (um²) | unit cell |
|---|---|---|---|---|---|
| nfet_w1_f2 | nfet_01v8, two fingers of w 1, with gate contact and body tap | `natep prim nfet --w 1 --l 0.15 --fingers 2` | D G S B | 5.3424 | no |
| pfet_w1_f2 | pfet_01v8, two fingers of w 1, with gate contact and body tap | `natep prim pfet --w 1 --l 0.15 --fingers 2` | D G S B | 5.7907 | no |
| inv_1 | inverter | `natep prim inv --wn 0.42 --wp 0.84 --l 0.15 --fingers 1` | A Y VDD VSS | 5.1476 | yes |
| inv_delay | long-channel inverter for delay chains | `natep prim inv --wn 0.42 --wp 0.84 --l 1.0 --fingers 1` | A Y VDD VSS | 8.3649 | no |
| inv_8 | inverter, four fingers of wn 0.84 and wp 1.68 | `natep prim inv --wn 0.84 --wp 1.68 --l 0.15 --fingers 4` | A Y VDD VSS | 13.369 | no |
| nand2_1 | two-input NAND | `natep prim nand --inputs 2 --wn 0.84 --wp 0.84 --l 0.15` | A B Y VDD VSS | 9.6034 | yes |
| nand3_1 | three-input NAND | `natep prim nand --inputs 3 --wn 1.26 --wp 0.84 --l 0.15` | A B C Y VDD VSS | 12.843 | yes |
| flop | positive-edge D flop with active-low clear, six NAND gates in one row | `natep prim flop --wn 0.84 --wp 0.84 --l 0.15` | D CLK CLRB Q VDD VSS | 69.439 | no |
| sync2 | two flops with a shared clear, the first one's D tied to VDD | `natep prim sync2 --wn 0.84 --wp 0.84 --l 0.15` | EN CLK ENS VDD VSS | 140.86 | no |
| pair | the user's pair: nfet_01v8, four fingers of w 4 l 0.5 a side in ABBA, one dummy at each end, in a p+ ring | `natep prim pair --w 4 --l 0.5 --m 4 --dummies 2 --ring` | DA DB GA GB S B | 81.952 | no |
| pair_gr | pair inside a second p+ ring, tied to B | `natep prim ring --around build/pair --kind p+` | DA DB GA GB S B | 124.03 | no |
| pairp_w4_m4 | pair of pfet_01v8, in an n+ ring in its n-well | `natep prim pair --type p --w 4 --l 0.5 --m 4 --dummies 2 --ring` | DA DB GA GB S B | 85.252 | no |
| pair_w5_m8 | pair of 60 um² of gate a side, eight fingers of w 5 l 1.5 in ABBAABBA | `natep prim pair --w 5 --l 1.5 --m 8 --dummies 2 --ring` | DA DB GA GB S B | 320.49 | no |
| mirror | 1:4 mirror, reference two fingers of w 2 l 1 in the middle of eight output fingers | `natep prim mirror --w 2 --l 1 --m 2 --ratio 4 --dummies 2 --ring` | IN OUT S B | 105.52 | no |
| centroid_w1_m8 | two devices of eight fingers of w 1 l 0.15, ABBA over BAAB | `natep prim centroid --w 1 --l 0.15 --m 8 --rows 2 --dummies 2 --ring` | DA DB GA GB S B | 92.01 | no |
| centroid_w4_m16 | two devices of sixteen fingers of w 4 l 1 in four rows, a tap bar under each row | `natep prim centroid --w 4 --l 1 --m 16 --rows 4 --dummies 2` | DA DB GA GB S B | 551.13 | no |
| res_w035_l10 | res_xhigh_po of w 0.35 and l 10 in a p+ ring | `natep prim res --w 0.35 --l 10` | R0 R1 B | 43.619 | no |
| res_w141_l20_s4 | res_xhigh_po of w 1.41, four segments of l 5 in series | `natep prim res --w 1.41 --l 20 --segments 4` | R0 R1 B | 107.49 | no |
| rpair_w141_r4 | 1:4 resistor pair, units of w 1.41 l 5 in the order B B A B B, one dummy at each end | `natep prim rpair --w 1.41 --l 5 --ratio 4 --dummies 2` | RA0 RA1 RB0 RB1 B | 172.47 | no |
| rpair_w069_r2 | 1:2 resistor pair, units of w 0.69 l 10 in the order B A B, one dummy at each end | `natep prim rpair --w 0.69 --l 10 --ratio 2 --dummies 2` | RA0 RA1 RB0 RB1 B | 126.25 | no |
| mim_w5 | cap_mim_m3_1 of 5 x 5 | `natep prim mim --w 5 --l 5` | TOP BOT | 38.438 | no |
| mim_w20_l10 | cap_mim_m3_1 of 20 x 10 | `natep prim mim --w 20 --l 10` | TOP BOT | 229.04 | no |
| cpair_w5_r1 | 1:1 MiM pair, units of 5 x 5 in the order A B B A | `natep prim cpair --w 5 --l 5 --ratio 1` | TA TB BOT | 328.12 | no |
| cpair_w4_r2 | 1:2 MiM pair, units of 4 x 4 in the order B A B B A B | `natep prim cpair --w 4 --l 4 --ratio 2` | TA TB BOT | 379.91 | no |
| pnp | pnp_05v5, emitter 3.4 x 3.4, base and collector rings | `natep prim pnp` | C B E | 49.985 | no |
| pnp_r8 | nine pnp_05v5 units in 3 x 3, E1 in the middle of the eight of E8 | `natep prim pnp --ratio 8` | E1 E8 B C | 395.61 | no |

The unit cells are what `natep prim inv` and `natep prim nand` build when you give no size options: inv_1 (wn 0.42, wp 0.84, l 0.15, one finger), nand2_1 (wn 0.84, wp 0.84, l 0.15) and nand3_1 (wn 1.26, wp 0.84, l 0.15).
The area is the cell's `CELL.area_um2` figure from `signoff run signoff/prims.toml`, at commit 5c6d473 for the gates and devices, at commit 7e6d765 for flop and sync2, at commit d14c1af for the matched cells, and at commit 8a14f08 for the resistor, MiM and PNP cells.

## Results

Two benches measure the logic cells.
The logic bench (`benches/prims/logic.sp`) holds every inverter and NAND cell at every input vector with 10 fF on each output and reports the farthest settled output from its rail as `logic.worst_level_mv`.
The delay bench (`benches/prims/delay.sp`) drives inv_1 and inv_delay each at a fan-out of four.
A copy of the same cell drives the cell under test together with three more copies, so that you see a realistic FO4 input edge.
The output drives four copies, and each of those drives four more.
The figure is the mean of the rising and the falling 50% propagation delay, in ns.

| row | figure | limit |
|---|---|---|
| logic_levels (the specification's) | logic.worst_level_mv | at most 10 mV |
| delay (our own) | delay.tpd_inv_delay_ns | at most 2.9 ns |
| delay_inv_1 (our own) | delay.tpd_inv_1_ns | at most 0.16 ns |

The two delay bounds sit about 25% above the slowest figure of the five corners below (2.314 ns and 0.1285 ns, both at ss).
A layout change that slows either inverter by more than that fails the sign-off.
The non-overlap gap of the NOC is built from these delays.

| corner | process | temp (°C) | VDD (V) | res, cap | worst level (mV) | tpd inv_1 (ns) | tpd inv_delay (ns) | command |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.8 | typical | 0.0015898 | 0.1041 | 1.884 | `signoff run signoff/prims.toml` |
| ss | ss | 125 | 1.8 | high | 0.049309 | 0.1285 | 2.314 | `signoff run signoff/prims.toml` |
| ff | ff | -40 | 1.8 | low | 0.00012986 | 0.0875 | 1.561 | `signoff run signoff/prims.toml` |
| ss_cold | ss | -40 | 1.8 | high | 0.000038776 | 0.1281 | 1.924 | `signoff sim signoff/prims-crossings.toml logic` and `... delay`, each with `--corner ss_cold` |
| ff_hot_1v6 | ff | 125 | 1.6 | low | 0.63228 | 0.1011 | 2.312 | `signoff sim signoff/prims-crossings.toml logic` and `... delay`, each with `--corner ff_hot_1v6` |

Every row is met at every corner.
All figures come from commit 5c6d473, on the extracted netlists.
The last two lines are the transistor crossings, which `signoff/prims-crossings.toml` adds to the locked corners and which you run with `signoff sim` outside CI.
Note that inv_delay is as slow at ff_hot_1v6 (2.312 ns) as at ss (2.314 ns), so the low supply and the heat take back what the fast process gives this long-channel cell.

## Passive crossings

The two passive crossings (ss transistors with low resistors and capacitors, ff transistors with high ones) do not apply to the logic cells.
The kit's res and cap corners change only its resistors and capacitors, not nfet_01v8 or pfet_01v8 and not the extracted wiring, and the cells contain no kit resistor or capacitor (Design review of the NATEP plan, DR19).
Those crossings would repeat the ss and ff figures, so they are not run for them.
They are run for the resistor, MiM and PNP cells (see Resistors, MiM capacitors and PNPs below).

## Hand estimate

The tt delay of inv_delay is compared with tpd = C_load × VDD / (2 × I_sat) for each edge, averaged over the two edges.
The deck `benches/prims/delay_hand.sp` reads the inputs from the kit's tt models at 27 °C.
I_sat is the drain current of the extracted inv_delay with its output held at the far rail.
The capacitances come from ngspice device probes (`cgg`, `capbd`, `cgdo`) on the cell's two devices alone, with the drain areas of its layout.

| input | value |
|---|---|
| I_sat nfet (w 0.42, l 1.0), VGS = VDS = 1.8 V | 54.86 uA |
| I_sat pfet (w 0.84, l 1.0), \|VGS\| = \|VDS\| = 1.8 V | 19.96 uA |
| gate capacitance of one copy, cgg of both devices, mean of input low and input high | 6.410 fF |
| drain capacitance of the cell, capbd (mean of both states) plus cgdo, both devices | 0.818 fF |
| C_load, four copies plus the drain | 26.46 fF |

| delay at tt | falling (ns) | rising (ns) | mean (ns) | command |
|---|---|---|---|---|
| hand estimate | 0.434 | 1.193 | 0.814 | `signoff sim signoff/prims-crossings.toml delay_hand --corner tt` |
| FO4, ideal 10 ps input edge | 0.517 | 1.782 | 1.150 | `signoff sim signoff/prims-crossings.toml delay_step --corner tt` |
| FO4 bench, FO4 input edge | 1.236 | 2.532 | 1.884 | `signoff sim signoff/prims-crossings.toml delay --corner tt` |

The bench's figure is 2.32 times the estimate, so the estimate misses the agreement within a factor of 1.5 that was set for it.
The formula assumes a step at the input, whereas the bench gives the cell the FO4 edge of its own kind (1.28 ns falling and 2.80 ns rising, 10 to 90%, read from a separate run of the same deck), which is slower than the output it causes.
With the same cells and load driven by a 10 ps edge, the delay is 1.41 times the estimate, within the factor.
The rest of that gap is expected from the Miller charge of the gate-drain capacitances and from the drive current falling once VDS drops below vdsat (0.92 V for the nfet, about half the supply).
The wiring capacitance of the extracted cell (1.70 fF in all, `inv_delay.wiring_fF`) is not in C_load.
All three lines come from commit 5c6d473.

## Matched devices

A pair, a mirror and a centroid array are rows of two-finger units.
A unit is two gates of one device around its drain strip, with a source strip on each side, so neighbouring units share their sources and every device has the common source S.
Each row ends in dummies (half of `--dummies` at each end) whose gates, sources and drains are on S.
Gates are joined in pairs by a poly bar under the row and contacted there, and run on met2 buses under the row.
Drains run up on met1 to met2 buses over the row, and sources to a met1 bar above those.
Every bus runs the length of the row's units, so both devices' buses are equally long, and the second drain bus's straps are 0.5 um longer than the first's.
A net that has more than one bus (the mirror's IN, or every net of a centroid array) is joined by a met3 column beside the rows.
The body tie is a closed tap ring with `--ring`, and a tap bar under each row without it.

| cell | order of the units |
|---|---|
| pair (m 4) | A B B A |
| pair_w5_m8 | A B B A A B B A |
| mirror (m 2, ratio 4) | O O R O O, R the reference |
| centroid_w1_m8 | A B B A over B A A B |
| centroid_w4_m16 | four rows, A B B A and B A A B in turn |

`natep prim ring --around DIR --kind p+|n+` copies the cell of `DIR` into a new top cell, moves its port labels up, and draws a closed tap ring around it.
The ring sits 0.505 um outside the cell for p+ and 1.485 um for n+, which keeps the implant spacing and the n-well spacing whatever the cell holds.
It ties to the cell's body net of its kind with a met1 strap to the met1 that the cell's JSON names for it, and adds no port, so pair_gr has the six ports of pair (Design review of the NATEP plan, DR3).

### Benches and rows

`benches/prims/pair.sp` biases the user's pair as a comparator input stage: 20 uA of tail current, 1.0 V of common mode and both drains held at VDD - 0.6 V.
It sweeps the differential input from -30 to +30 mV in 0.5 mV steps and reads where the two drain currents cross, as `pair.vos_uv` = V(GA) - V(GB), positive when device A needs more gate voltage.
`benches/prims/mirror.sp` forces 20 uA into the mirror's IN, holds OUT at V(IN), and reports `mirror.ratio_err_pct` = (I(OUT) / (4 I(IN)) - 1) × 100.
A run that fails or does not converge prints no figure, so its row fails.

| row | figure | limit |
|---|---|---|
| pair_offset_layout (the specification's) | pair.vos_abs_uv, no mismatch | at most 100 uV |
| pair_offset_sigma (the specification's) | pair.vos_uv, sigma of 30 mismatch samples at tt | at most 3000 uV |
| mirror_ratio_error (the specification's) | mirror.ratio_err_abs_pct, no mismatch | at most 1 % |
| pair_sigma_pelgrom (our own) | pair.vos_uv, sigma of 30 samples | 1320.6 to 2971.1 uV, the estimate below within a factor of 1.5 |
| mirror_sigma_hand (our own) | mirror.ratio_err_pct, sigma of 30 samples | 1.391 to 3.127 %, the estimate below within a factor of 1.5 |

### Results

| corner | process | temp (°C) | VDD (V) | pair.vos_uv | mirror.ratio_err_pct | command |
|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.8 | -16.995 | 0.0223 | `signoff run signoff/prims.toml` |
| ss | ss | 125 | 1.8 | -17.025 | 0.0184 | `signoff run signoff/prims.toml` |
| ff | ff | -40 | 1.8 | -17.001 | 0.0268 | `signoff run signoff/prims.toml` |
| ss_cold | ss | -40 | 1.8 | -17.049 | 0.0259 | `signoff sim signoff/prims-crossings.toml pair --corner ss_cold --samples 0`, and `mirror` |
| ff_hot_1v6 | ff | 125 | 1.6 | -17.006 | 0.0191 | `signoff sim signoff/prims-crossings.toml pair --corner ff_hot_1v6 --samples 0`, and `mirror` |

Under mismatch at tt, the pair's offset has a sigma of 2299.2 uV and the mirror's ratio error 1.964 % over 30 samples.
The worst layout offset, 17.03 uV at ss, is a sixth of its limit, and the offset sigma is 23% under its limit.
The worst ratio error, 0.0268 % at ff, is under a thirtieth of its limit.
All figures come from commit d14c1af, on the extracted netlists.
On the schematic the pair's offset is 2.4e-11 uV (`signoff sim signoff/prims.toml pair --corner tt --samples 0 --schematic`), so the 17 uV is the extracted wiring's.
The 17 uV is not the drawing's, because the cell is mirror-symmetric.
An XOR of each layer of build/pair/pair.gds with its mirror image about the cell's centre line is empty, and the mirror maps each of A's fingers onto another of A's.
The offset comes from the source network that Magic extracts with "rc", which is not symmetric.
At balance every finger carries 2.50 uA, and A's rightmost finger sees 54.6 uV of source drop where its mirror twin, the leftmost, sees 106.1 uV.
`benches/prims/rotate_pair.py` writes a copy of the cell rotated by 180 degrees about its centre (build/pair_rot180/pair.gds), which puts the drawn leftmost finger on the right.
The low drop is again on the rightmost finger, so it follows the place in Magic's extraction and not the drawn finger, and the offset is -16.996 uV against -16.995 uV as drawn (`signoff sim signoff/pair-rotated.toml pair --corner tt --samples 0`, with `-D pair=build/pair` for the cell as drawn).
The PMOS pair shows the same pattern, and its offset is 57.795 uV both ways (`signoff sim signoff/pair-rotated.toml pairp_w4_m4 --corner tt --samples 0`, and `-D pairp=build/prims/pairp_w4_m4`).
The table gives each finger's source drop in uV at tt, between its source node and the S port, counted left to right in each GDS as Magic reads it.
Each column is an ngspice operating point of the deck that the run leaves in its folder (spec/BENCH/tt/run.sp and cells.spice), with Vdiff at the measured offset, and the fingers are placed by the device lines of Magic's flat.res.ext in the same folder.
The rotation runs were made on the tree of commit eb1fafd, whose pair is drawn as at commit b5e5109. The operating points and the rerun with a resistor added below were made there by scratch scripts, which are not kept in the project.

| A or B | gate centre (um) | pair at 8bfef38 | pair | pair rotated | pairp_w4_m4 | pairp_w4_m4 rotated |
|---|---|---|---|---|---|---|
| A | 1.32 | 63.70 | 106.08 | 106.07 | 279.38 | 279.38 |
| A | 2.10 | 111.71 | 111.73 | 111.73 | 300.18 | 300.18 |
| B | 2.88 | 111.72 | 111.73 | 111.73 | 300.20 | 300.20 |
| B | 3.66 | 108.71 | 108.71 | 108.71 | 297.28 | 297.28 |
| B | 4.44 | 108.71 | 108.71 | 108.71 | 297.28 | 297.28 |
| B | 5.22 | 111.72 | 111.74 | 111.74 | 300.20 | 300.20 |
| A | 6.00 | 111.71 | 111.73 | 111.73 | 300.19 | 300.19 |
| A | 6.78 | 43.63 | 54.60 | 54.60 | 126.11 | 126.11 |

The offset follows from the mean drops as (1 + gmb/gm) × (mean drop of A - mean drop of B), because a finger whose source sits higher loses both gate and body bias.
At gm 51.4 uS and gmb 9.83 uS a finger (gm/I 20.6 /V), that gives -16.9 uV for the pair as extracted.
Giving the outlier its twin's drop raises it by 51.5 uV, one finger of four, which moves the offset by 1.191 × 51.5 uV / 4 = +15.3 uV, to about -1.7 uV.
Source degeneration changes this by under 1 %, because about 42 ohm of wiring per finger is small against 1/(gm + gmb).
The bench itself, rerun on a copy of the extracted cells.spice with 20.57 ohm in series with the outlier's source, which brings its drop to 106.0 uV against its twin's 106.1 uV, gives -1.586 uV.
For pairp_w4_m4 the same steps give +11.3 uV by hand (gm 37.1 uS, gmb 7.94 uS, a drop 153.3 uV higher) and +11.04 uV from the bench with 61.17 ohm in series.
Design review of the NATEP plan, DR30, gives about -1.3 and +8.9 uV, which is close to what the mean drops give without the body term (-1.32 and +8.96 uV), and the reruns do not confirm those two figures.

Commit d14c1af, which gave the two outer source strips every other contact, was tuned on figures that contain this artefact.
It was judged by the extracted offset, which went from -33 to -17 uV, and the mirror's ratio error, from 0.110 % to 0.027 %.
At commit 8bfef38 (`natep prim pair --w 4 --l 0.5 --m 4 --dummies 2 --ring` from a `git archive` of that commit, run as above with `-D pair=FOLDER`) both of A's end fingers saw less drop than the inner ones, and the offset was -32.981 uV both as drawn and rotated.
The sparse contacts raised the left end finger's drop from 63.7 to 106.1 uV but the right one's only from 43.6 to 54.6 uV, so most of the -17 uV that remains is the extraction's difference between the two ends.
Which of the two end figures is nearer the silicon was not established, and the mirror was not run rotated.
No layout is changed for this, and a layout change must not be tuned on an extracted figure that the rotated copy does not confirm.
Moving the S label from the middle of the source bar to either end moved the offset only from -33 to -38 uV at commit 8bfef38 (copies of its GDS with the label moved, run through a scratch configuration outside the project), so the tail's connection point matters little.

The offset hardly moves over the corners, because it comes from the wiring's IR drop at a fixed current.

The sign-off judges the PMOS pair, the 60 um² pair, the centroid arrays and pair_gr by DRC, LVS and PEX alone.
`benches/prims/make_pair.py` also writes the pair bench for each of the first four, which have the pair's ports, and `signoff/prims-crossings.toml` runs them outside CI.
The NMOS cells take the user's pair's bias, which puts the larger ones in weak inversion.

| cell | layout offset, tt (uV) | range over the five corners (uV) | offset sigma, 30 samples at tt (uV) | by Pelgrom (uV) |
|---|---|---|---|---|
| pair_w5_m8 | -4.31 | not run | 713 | 647 |
| centroid_w1_m8 | 1.379 | 1.339 to 1.410 | 11,800 | 10,206 |
| centroid_w4_m16 | 2.284 | 2.283 to 2.289 | 757 | 651 |

These come from `signoff sim signoff/prims-crossings.toml CELL --corner CORNER --samples 0`, and `--samples 30` at tt, at commit 2a2cfdf.
The arrays' offsets are a tenth of the pair's. Each row is the one below with A and B swapped, so the rightmost end finger, whose source the extraction gives less drop (see above), is A's in one row and B's in the next.
The arrays were not run rotated.
The sweep of ±30 mV is only 2.5 sigma of centroid_w1_m8 (1.2 um² of gate a side), so a sample of that cell can fall outside it and void its run.
`benches/prims/pairp_w4_m4.sp` runs the PMOS pair outside CI with 20 uA from the supply into its sources, 0.3 V of common mode (the pfet's threshold is near 1 V) and the drains at 0.6 V.
For a PMOS pair a positive `vos_uv` means that A is the stronger device, because a stronger PMOS balances with its gate higher.
Its layout offset is 57.80 uV at tt, 58.26 at ss, 57.53 at ff, 57.51 at ss_cold and 58.83 uV at ff_hot_1v6, and its offset sigma over 30 samples at tt is 2660 uV (`signoff sim signoff/prims-crossings.toml pairp_w4_m4 --corner CORNER --samples 0`, and `--samples 30` at tt, commit 23b8ece).
A is the stronger device here too. Before the end strips lost half their contacts the offset was 105 uV at tt (at 0.7 V of common mode, commit 8bfef38).
At commit d14c1af an operating point of the extracted deck, rerun by hand at tt and 0.7 V of common mode, put the source of one of A's end fingers 0.17 mV nearer the supply than those of the other fingers.
In the rotation run above, at 0.3 V of common mode, the finger with the outlying drop is the rightmost one whichever way the cell is turned, so it is the extraction's and not the drawing's.
Why the effect is larger in the PMOS pair than in the NMOS pair was not traced.

### Hand estimates

The kit draws only a threshold mismatch for nfet_01v8, 3.356 mV·um / sqrt(l w mult) times a factor of the size (1.18 at w 4, l 0.5), and no beta mismatch.
`benches/prims/pelgrom.py` reads those terms from the kit's models and gives, at tt:

| estimate | value | sampled sigma (30, extracted) | ratio |
|---|---|---|---|
| pair offset: sqrt(2) × sigma(Vt) of one side, 1.401 mV a side | 1980.8 uV | 2299.2 uV | 1.16 |
| mirror ratio error: gm/I (9.425 /V from an operating point) × sigma(Vt) of the reference (1.979 mV) and the output (0.990 mV) together | 2.085 % | 1.964 % | 0.94 |

Both samples lie within the factor of 1.5 that the two rows hold.
With 30 samples, a sigma is good to about 13% (one standard error).

The pair of 60 um² a side (pair_w5_m8) is the size that the brown-out monitor's comparator is to use, whose budget is an input offset sigma of at most 0.65 mV for pair and load together (Design review of the NATEP plan, DR25).
By the same formula its offset sigma is 647 uV (3.356 mV·um / sqrt(60 um²), times the size factor 1.056, times sqrt(2)).
`benches/prims/pair_w5_m8.sp`, the pair bench on this cell, gives 713 uV over 30 samples at tt (`signoff sim signoff/prims-crossings.toml pair_w5_m8 --corner tt --samples 30`) and a layout offset of -4.31 uV without mismatch, at commit d14c1af.
The pair alone thus uses the whole budget of the comparator.

## Resistors, MiM capacitors and PNPs

### Devices

res_xhigh_po is drawn as poly strips of one of the kit's widths (0.35, 0.69, 1.41, 2.85 or 5.73 um).
The body is marked by poly_rs exactly `l` long, and each head holds 2.08 um of poly outside it with licon slots (190 nm by 2 um, one to eight by width) under li and met1.
Magic reads each head as reaching 80 nm into the body and writes `l` equal to the drawn body length, which the schematic gives too.
urpm and psdm cover the whole row and npc each strip, and a closed p+ tap ring 615 nm from the poly ties the substrate `B`.
A resistor of several segments joins them on met1 at alternate ends.
The kit's rules give no least body length, so the 0.5 um of the kit's Magic resistor generator is used.
In a resistor pair the units stand in one row, RB's units split around RA, with dummies whose heads are strapped to the ring.
RB's one link across RA runs on met2.

cap_mim_m3_1 is capm over a met3 plate that encloses it by 0.14 um, with a 1 um tab of met3 at each end where `BOT` is labelled.
The top plate is taken to met4 through two columns of via3 down its middle, under a met4 strap.
Only a strap is drawn, because Magic counts met4 over the capm as coupling to the met3 plate below it, which the capm screens in silicon.
With met4 over the whole capm (the first drawing, run with `signoff sim` before commit 8a14f08), the extracted capacitors read 4.1 to 5.1% over their hand values at tt and up to 6.8% at ff, and with the strap 0.26 to 1.96% at tt and at most 3.09% at ff.
A MiM pair shares one met3 plate.
A's units are joined by a met4 track above the row and B's by one below, so the two nets never cross.
Both tracks lie 2.5 um off the met3 plate, so that neither couples much to it: at 1 um off, the track of A, which spans the whole row of A B B A, made the 1:1 pair's ratio 0.31% at ff, and at 2.5 um it is 0.076%.
The extracted 1:1 pair then holds 2.14 fF from TA and 2.07 fF from TB to BOT beside the devices, 0.18 fF between TA and TB, and 2.13 fF from TA and 0.87 fF from TB to the substrate, because A's track spans the whole row.

pnp_05v5 is drawn in the W3p40L3p40 geometry that Magic recognises: a p+ emitter of 3.4 x 3.4 um (11.56 um², which Magic reads as that device) in an n-well marked by the pnp layer, an n+ tap ring in the well as the base and a p+ tap ring outside it as the collector.
In the 1:8 array each of the nine units has its own n-well and base ring, the bases joined on met3, and one collector ring holds them all.
E8 is one device with m = 8, which LVS matches against the eight extracted units.
The kit's W3p40L3p40 card draws mismatch of IS and BF under MC_MM_SWITCH: mm_is has a sigma of 0.216 % of IS (0.13 times 1.662 %) and mm_bf one of 2.49 % of BF (0.45 times 5.537 %), each over sqrt(mult).
Each of the nine extracted units draws its own values, so E8 averages eight units.
Both netlisters write E8 with m = 8 and mult = 8, so that its one draw has the sigma of an average of eight units, and the schematic's mismatch matches the extracted array's.

### Benches and rows

`benches/prims/res.sp` puts 0.1 V across each resistor with its ring at 0 V and reads the resistance.
`benches/prims/mim.sp` drives one top plate with 1 V AC at 1 MHz and reads the capacitance from the current out of the bottom plate, once for each side of a pair.
`benches/prims/pnp.sp` forces 2 uA into each emitter with base and collector at 0 V and reads VBE of the unit, and VBE of E1 less VBE of E8 in the array (equal currents, 1:8 in density).
It also reads each emitter's current through a 0 V source in series, and the post step divides the current by the emitter's units and their 11.56 um² to give the least unit density.
An E8 unit runs at 0.25 uA, 0.0216 uA/um², because the kit's pnp_05v5 models hold only from 0.01 uA/um² and the former 1 uA left E8's units at 0.0108 uA/um², at the edge of that range (Design review of the NATEP plan, DR28).
The post step of each (`benches/prims/devices_post.py`, from `natep/measure/devices.py`) works out the hand values at the run's corner and temperature and prints each error.

| row (all our own) | figure | limit | corners |
|---|---|---|---|
| CELL_value, each of the four resistor cells | error against the hand value with the kit's temperature coefficients (the worse side of a pair) | at most 5 % | tt |
| CELL_value_ngspice, each resistor cell | error against the same hand value without the body's temperature coefficients | at most 5 % | tt, ss, ff |
| rpair_w141_r4_ratio, rpair_w069_r2_ratio | RB / RA against the drawn ratio | at most 0.1 % | tt, ss, ff |
| CELL_value, each of the four MiM cells | error against the hand value | at most 5 % | tt, ss, ff |
| cpair_w5_r1_ratio, cpair_w4_r2_ratio | CB / CA against the drawn ratio | at most 0.15 % | tt, ss, ff |
| pnp_r8_dvbe | delta-VBE against kT/q ln 8 | at most 5 % | tt, ss, ff, each at -40, 27 and 125 C |
| pnp_vbe_hand | VBE at 2 uA against the hand value | at most 1 % | tt, ss, ff, each at -40, 27 and 125 C |
| pnp_density | least emitter current density of a unit | at least 0.02 uA/um² | tt, ss, ff, each at -40, 27 and 125 C |
| pnp_r8_dvbe_sigma_27 | delta-VBE, sigma of 30 mismatch samples | 0.04863 to 0.1094 mV (72.94 uV by hand, within a factor of 1.5) | tt, 27 C |
| pnp_r8_dvbe_sigma_125 | delta-VBE, sigma of 30 mismatch samples | 0.09226 to 0.2075 mV (138.38 uV by hand, within a factor of 1.5) | tt, 125 C |

The resistor rows with temperature coefficients hold at tt only, because ngspice applies no temperature coefficient to the body of the kit's res_xhigh_po.
The body's value depends on the voltage across it, which makes it a behavioural resistor, and ngspice drops the tc1 (-2.47e-3 /K at 2000 ohm/sq) and tc2 of its model.
A run of res_xhigh_po_0p35 of l 10 at tt gave 73,540, 73,546 and 73,508 ohm at -40, 27 and 125 C, and only the heads' own coefficients move it.
The kit's equations give about 22% less at 125 C than at 27 C, so the simulated resistors are too high when hot and too low when cold, and a circuit whose function rests on a resistor's temperature coefficient cannot be simulated with this kit in ngspice.
The _ngspice rows check the value at every corner as ngspice computes it, and they will fail if ngspice comes to apply the coefficients.

### Hand values

The resistor's hand value follows the kit's library that the sign-off simulates: a body of 2000 ohm/sq times (l - 0.0592 um) over an effective width of w - 0.056 um (less 0.0672 (0.69 - w) below 0.69 um), and two heads of 188.2 / (weff + 1.41) ohm, with the corner's sheet resistance (2300 high, 1700 low) and head factor (1.125, 0.875).
The kit's reference model of res_xhigh_po (rsheet times l / w plus 2 rcon(w)) gives 58,319 ohm for res_w035_l10, 26% under the run, and is within 1.6% at w 1.41 and 5.9% at w 0.69.
The two descriptions of the kit differ there, not the layout: the post step prints the reference figure as a note and judges against the simulated library's equations.
The MiM's hand value is camimc (2.0 fF/um² at tt) times the area plus cpmimc (0.19 fF/um) times the perimeter, each side less 0.025 um (m3_dw) and the corner's tol_m3.
That is the kit's reference card, 53.282 fF for mim_w5 at tt.
ngspice runs the combined library's card instead, which has an area term alone (2.0 fF/um² times (w + 0.15 um) (l + 0.15 um), 53.045 fF for mim_w5 at tt), and the post step prints the run against both: mim_w5 reads 53.954 fF at tt, 1.26 % over the reference card and 1.71 % over the card that ngspice runs (`signoff run signoff/prims.toml` at commit 28a13d4).
The PNP's VBE at 2 uA is solved from the model's IS, BF, NF and reverse Early voltage at the run's temperature, and delta-VBE is compared with kT/q ln 8.

| cell | figure | tt | hand, tt | ss (125 C) | ff (-40 C) |
|---|---|---|---|---|---|
| res_w035_l10 | R (ohm) | 73,542 | 73,185 | 84,525 | 62,512 |
| res_w141_l20_s4 | R (ohm) | 29,736 | 29,593 | 34,077 | 25,277 |
| rpair_w141_r4 | RA, RB (ohm) | 7,433.5, 29,736 | 7,398.2, 29,593 | 8,518.8, 34,077 | 6,318.8, 25,277 |
| rpair_w069_r2 | RA, RB (ohm) | 31,541, 63,084 | 31,388, 62,777 | 36,232, 72,466 | 26,810, 53,622 |
| mim_w5 | C (fF) | 53.954 | 53.282 | 62.257 | 46.394 |
| mim_w20_l10 | C (fF) | 410.95 | 409.88 | 464.43 | 360.84 |
| cpair_w5_r1 | CA, CB (fF) | 108.23, 108.16 | 106.56, 106.56 | 124.84, 124.76 | 93.109, 93.037 |
| cpair_w4_r2 | CA, CB (fF) | 70.602, 141.13 | 69.245, 138.49 | 82.082, 164.09 | 60.249, 120.42 |
| pnp | VBE at 2 uA, 27 C (mV) | 697.74 | 697.71 | 701.89 | 692.92 |
| pnp_r8 | delta-VBE at -40, 27, 125 C (mV) | 42.247, 54.447, 72.355 | 41.779, 53.785, 71.346 | 42.272, 54.462, 72.374 | 42.221, 54.426, 72.336 |
| pnp, pnp_r8 | least unit density at -40, 27, 125 C (uA/um²) | 0.021626 at each | 0.021626 | 0.021626 at each | 0.021626 at each |

The ss and ff resistors run hot and cold, and ngspice applies no body coefficient, so those columns show the corner's sheet resistance alone.
The resistor pairs' ratios are 4.00023 and 2.00006 at every corner (0.0059 and 0.0032 %), and the MiM pairs' ratios 0.99934 and 1.9989 at tt, at most 0.076 % from the drawn ratio at any corner.
The resistors sit 0.49 % over the hand value at tt, which is the body's coefficient over the 2 degrees between the model's 25 C and 27 C that ngspice leaves out, and under 0.01 % from the hand value without body coefficients at every corner.
The MiMs read 0.26 to 1.96 % over theirs at tt, the extracted wiring and Magic's count of the met4 strap over the capm.
Delta-VBE sits 1.06 to 1.44 % over kT/q ln 8, mostly because of the card's reverse Early voltage, then ISE and IKF (see below).
The PNP's VBE stays within 0.03 % of its hand value, which leaves out ISE.
The resistor and MiM figures come from `signoff run signoff/prims.toml` at commit 8a14f08, on the extracted netlists with parasitics "c".
The PNP lines come from `signoff run signoff/prims.toml` at commit 28a13d4, also on the extracted netlists with parasitics "c", and their VBE is at 27 C in the ss and ff columns too.

The excess of delta-VBE over kT/q ln 8 is 0.662 mV at 27 C and 2 uA.
It was split by ngspice runs of a copy of the kit's W3p40L3p40 card at tt, one E1 unit and an E8 of m = 8 at 2 uA each, with one term of the card after another set to a value at which it no longer acts.
Those runs were made by a scratch script on the tree of commit b5e5109 with the bench at 2 uA, which is not kept in the project, so the table cannot be rerun from it.

| term removed, in turn | delta-VBE (mV) | excess removed (mV) | removed alone (mV) |
|---|---|---|---|
| none | 54.4471 | | |
| VAR 4.3 V to 1e9 V (reverse Early voltage) | 54.0552 | 0.392 | 0.392 |
| ISE to 0 | 53.9371 | 0.118 | 0.130 |
| NF 1.0009 to 1 | 53.8886 | 0.049 | 0.051 |
| IKF 0.386 mA to 1e9 A | 53.7970 | 0.092 | 0.105 |
| RB and RE to 0 | 53.7810 | 0.016 | 0.018 |

kT/q ln 8 is 53.7846 mV, so the last run reads 3.6 uV under it, which these runs do not assign (NF's temperature terms account for about 1 uV).
The reverse Early voltage acts because q1 = 1 / (1 - VBE / VAR), and E1's VBE is 54 mV above E8's.
At 1 uA the same runs give 0.387 mV for VAR and 0.169 mV for ISE alone, and at 2 uA the high-level injection term (IKF) grows in E1 while ISE's share falls.

The sigma of delta-VBE under mismatch comes from `python3 benches/prims/pnp_mismatch.py`, which reads the card's mm_is and mm_bf and its model from the tt_mm section of the kit's library.
It solves each unit's VBE from the model's DC equations with VBC = 0 (IS, BF, ISE, NF, VAR, IKF and their temperature terms), at 2 uA for E1 and 0.25 uA for each unit of E8, and takes each draw's share from the change of VBE with it.
ngspice draws a term afresh at each use, so mm_is moves is and xti apart, and mm_bf moves bf and ise apart (and vaf, which does not act at VBC = 0).
The xti draw enters IS(T) as 5 ln(T / 303.15 K) times mm_is, which is small at 27 C and outweighs the is draw at 125 C.
The sigma at 0.25 uA is divided by sqrt(8) for E8 and added in quadrature to the sigma of E1 at 2 uA.

| figure | 27 C | 125 C |
|---|---|---|
| is draw, a unit at 2 uA (uV) | 56.17 | 74.76 |
| xti draw, a unit at 2 uA (uV) | 2.80 | 102.05 |
| bf draw, a unit at 2 uA (uV) | 39.56 | 31.94 |
| ise draw, a unit at 2 uA (uV) | 2.64 | 2.14 |
| VBE sigma of a unit at 2 uA, by hand (uV) | 68.81 | 130.50 |
| VBE sigma of a unit at 0.25 uA, by hand (uV) | 68.41 | 130.25 |
| VBE sigma of the pnp cell, 30 samples at tt (uV) | 69.85 | 136.67 |
| delta-VBE sigma, by hand (uV) | 72.94 | 138.38 |
| delta-VBE sigma, 30 samples at tt (uV) | 82.29 | 145.93 |

The samples come from `signoff run signoff/prims.toml` at commit 28a13d4, and a sigma from 30 samples is uncertain by about 13 %.
On the schematic, whose E8 now carries mult = 8, the same 30 samples give 82.09 uV at 27 C and 158.87 uV at 125 C (`signoff sim signoff/prims.toml pnp --corner tt --samples 30 --schematic`, with the netlists of commit eb1fafd).
Before mult was written on the pnp, one draw stood for all eight units of E8, and a scratch run of 40 seeds gave such a device 71 uV of VBE sigma against 22 uV with mult = 8.
The hand model's VBE agrees with an ngspice operating point of the card within 0.3 uV at 2 and 0.25 uA, at 27 and 125 C (test_hand_model_matches_ngspice).
If the is and xti draws were one, the shares above would give 190.6 uV at 125 C, well above the samples.

### Crossings

`signoff sim signoff/prims-crossings.toml BENCH --corner CORNER` for res, mim and pnp at commit 8a14f08:

| corner | process, temp, res and cap | worst resistor error without body coefficients | resistor ratio errors | worst MiM error | MiM ratio errors | delta-VBE error (worst of -40, 27, 125 C) |
|---|---|---|---|---|---|---|
| ss_low_rc | ss, 125 C, low | 0.0087 % | 0.0058, 0.0032 % | 3.09 % | 0.076, 0.065 % | 1.30 % |
| ff_high_rc | ff, -40 C, high | 0.0087 % | 0.0058, 0.0032 % | 2.73 % | 0.058, 0.048 % | 1.32 % |
| ss_cold | ss, -40 C, high | 0.0087 % | 0.0058, 0.0032 % | 2.73 % | 0.058, 0.048 % | 1.34 % |
| ff_hot_1v6 | ff, 125 C, low | 0.0087 % | 0.0058, 0.0032 % | 3.09 % | 0.076, 0.065 % | 1.29 % |

Every row that holds at ss and ff holds at the four crossings.
With 2 uA into each emitter, `signoff sim signoff/prims-crossings.toml pnp --corner CORNER` reads the delta-VBE error at 1.41 % (ss_low_rc), 1.42 % (ff_high_rc), 1.44 % (ss_cold) and 1.39 % (ff_hot_1v6), and the density and mismatch rows of the PNP hold at all four.
The resistor rows with temperature coefficients read 25.3 to 25.7 % at ss_low_rc and miss there, as they would at ss and ff, for the reason above, and `signoff sim` exits non-zero for them.
The transistors do not enter these values, so the crossings repeat the locked corners with the same res and cap setting.

## Flop and synchroniser

The flop is the six-NAND edge-triggered D flop with an active-low clear, built of our own NAND gates.
The NOC takes its EN through sync2, so that EN reaches the NAND3s only as ENS, two flops after EN rises (second review of the plan, case 1).

| gate | kind | inputs | output |
|---|---|---|---|
| G1 | NAND2 | n4, n2 | n1 |
| G2 | NAND3 | CLRB, n1, CLK | n2 |
| G3 | NAND3 | n4, n2, CLK | n3 |
| G4 | NAND3 | n3, D, CLRB | n4 |
| G5 | NAND2 | QB, n2 | Q |
| G6 | NAND3 | CLRB, Q, n3 | QB |

CLRB low drives n2, n4 and QB high, so every latch of the flop is forced, whatever the clock does (Design review of the NATEP plan, DR17).
With n2 and QB high and CLRB low, Q is low.
sync2 is two flops on one CLK with CLRB = EN. The first one's D is tied to VDD and its Q (net meta) is the second one's D, whose Q is ENS.
EN low clears both at once, and ENS rises at the second rising CLK edge after EN.
The metastable first flop thus has one whole CLK period to settle before the second one samples it.
That settling time is not measured yet: no bench drives D into the flop's aperture.

Why this flop: the six-NAND flop is made of the signed-off NAND2 and NAND3 layouts and adds no new device drawing, and CLRB reaches every latch through a gate input.
A transmission-gate master-slave flop would need a transmission gate and a clocked inverter, which the library does not hold.
It was not drawn, so it is not shown smaller or faster, and it would be the choice only where it were.
The gates sit in one row with shared rails and taps and are wired on met2 and met3 above it.
The flop's NAND2s are drawn at the NAND3's row height, so the flop's gates are the sizes of nand2_1 and nand3_1 (`--wn` is the NAND2's NMOS width; the NAND3's is 1.5 times it).
Instances of our own cells are repeated and carry no `m`.

### Benches and rows

`benches/prims/flop.sp` runs the flop for 23 rising clock edges, mostly at a 10 ns period, with its Q loaded by four inv_1.
In the first 16 cycles, D takes the value to be captured 2.5 ns before each rising edge and another value 2.5 ns after it, while CLK is high.
The bench clears Q with the clock stopped high (released while CLK is still high), with the clock stopped low, and once across a rising edge, released while CLK is high.
It samples Q 0.25 ns before every clock edge and after every change of D and CLRB, 76 samples in all, and counts each sample more than a tenth of VDD from what an ideal positive-edge flop with clear gives (`flop.errors`).
`flop.tcq_ns` is the worse of the rising and falling CLK-to-Q delays at 50%.
`flop.clear_ns` is the slower of the two clears, CLRB at 50% to Q below 10% of VDD.
`benches/prims/sync.sp` raises EN once while CLK is low and once while it is high, and counts the CLK rising edges between EN and ENS at 50% (`sync.latency_edges`, both cases printed and judged).
`sync.clear_ns` is the slower of two clears, EN at 50% to ENS below 10% of VDD.
Both decks are written by `benches/prims/make_flop.py`, whose plan check refuses any D or CLRB change within 1 ns of a rising edge.
Every source reaches the cell through an inv_1, so that the cell sees a gate's edge.

| row | figure | limit |
|---|---|---|
| flop_function (our own) | flop.errors | at most 0 |
| sync_latency (our own) | sync.latency_edges | exactly 2 edges |

### Results

| corner | process | temp (°C) | VDD (V) | flop.errors | tcq rise (ns) | tcq fall (ns) | flop.clear_ns | sync.latency_edges | sync.clear_ns | command |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.8 | 0 | 0.279 | 0.311 | 0.448 | 2, 2 | 0.498 | `signoff run signoff/prims.toml` |
| ss | ss | 125 | 1.8 | 0 | 0.329 | 0.387 | 0.555 | 2, 2 | 0.618 | `signoff run signoff/prims.toml` |
| ff | ff | -40 | 1.8 | 0 | 0.242 | 0.257 | 0.375 | 2, 2 | 0.415 | `signoff run signoff/prims.toml` |
| ss_cold | ss | -40 | 1.8 | 0 | 0.326 | 0.355 | 0.520 | 2, 2 | 0.588 | `signoff sim signoff/prims-crossings.toml flop --corner ss_cold`, and `sync` |
| ff_hot_1v6 | ff | 125 | 1.6 | 0 | 0.290 | 0.340 | 0.469 | 2, 2 | 0.512 | `signoff sim signoff/prims-crossings.toml flop --corner ff_hot_1v6`, and `sync` |

All figures come from commit 7e6d765, on the extracted netlists. `flop.tcq_ns` is the larger of the two tcq columns.
Both rows are met at every corner and at both transistor crossings.
On the schematic at tt (`signoff sim signoff/prims.toml flop --corner tt --schematic`), tcq is 0.139 ns rising and 0.147 ns falling, and the clear 0.243 ns.
The extracted wiring thus doubles the flop's delays: each inner net carries 3 to 7 fF of extracted capacitance, as much as the gate inputs it drives.
Both fault patches of `tests/test_flop_bench.py` are caught at tt on the schematic: Q taken from the master gives `flop.errors` above 0, and sync2 with its second flop bypassed gives `sync.latency_edges` 1.

### Hand estimate of tcq

The estimate uses logical effort with the tt FO4 delay of inv_1, 0.1041 ns, from the delay bench (commit 5c6d473, `signoff run signoff/prims.toml`).
With a parasitic delay of 1 for the inverter, FO4 = 5 τ, so τ = 0.0208 ns.
Each gate has the drive of inv_1 (NMOS stacks of 0.84 and 1.26 um for two and three inputs, PMOS 0.84 um), so a stage's effort is its load's gate width over inv_1's 1.26 um, and its parasitic delay is 2 for a NAND2 and 3 for a NAND3.
An input costs 1.68 um for a NAND2, 2.10 um for a NAND3 and 1.26 um for inv_1.

| edge | stage | load | delay (τ) |
|---|---|---|---|
| Q rising (D = 1) | G2 pulls n2 low | G1, G3, G5: 5.46 um | 3 + 4.33 = 7.33 |
| | G5 pulls Q high | G6 and four inv_1: 7.14 um | 2 + 5.67 = 7.67 |
| Q falling (D = 0) | G3 pulls n3 low | G4, G6: 4.20 um | 3 + 3.33 = 6.33 |
| | G6 pulls QB high | G5: 1.68 um | 3 + 1.33 = 4.33 |
| | G5 pulls Q low | 7.14 um | 7.67 |

The estimate is 15.0 τ = 0.312 ns rising and 18.3 τ = 0.382 ns falling.
The extracted bench at tt gives 0.279 ns and 0.311 ns, so the estimate of `flop.tcq_ns` (0.382 ns against 0.311 ns) is 1.23 times the bench, within the factor of 1.5 set for it.
The FO4 figure holds inv_1's own wiring, but the estimate holds none of the flop's; the schematic's 0.147 ns is 2.6 times under the estimate, which shows how much of the flop's delay is wire.
