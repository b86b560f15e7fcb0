# Primitive cells

The primitive library holds two MOS devices, three inverters and two NAND gates, drawn by `natep prim` for the SKY130 PDK.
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

The unit cells are what `natep prim inv` and `natep prim nand` build when you give no size options: inv_1 (wn 0.42, wp 0.84, l 0.15, one finger), nand2_1 (wn 0.84, wp 0.84, l 0.15) and nand3_1 (wn 1.26, wp 0.84, l 0.15).
The area is the cell's `CELL.area_um2` figure from `signoff run signoff/prims.toml` at commit 5c6d473.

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

The two passive crossings (ss transistors with low resistors and capacitors, ff transistors with high ones) do not apply to these cells.
The kit's res and cap corners change only its resistors and capacitors, not nfet_01v8 or pfet_01v8 and not the extracted wiring, and the cells contain no kit resistor or capacitor (Design review of the NATEP plan, DR19).
Those crossings would repeat the ss and ff figures, so they are not run.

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
