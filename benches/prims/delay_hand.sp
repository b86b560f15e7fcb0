* Hand estimate of the inv_delay FO4 delay from the kit's device model
* tpd = C_load x VDD / (2 x I_sat) for each edge, with C_load the gate capacitance of
* four copies plus the cell's own drain capacitance, at the cell's sizes and drain areas.
Vhi hi 0 {vdd}

* saturation currents of the cell, |VGS| = |VDS| = VDD, with the output forced
Vdn dn 0 {vdd}
XSATN hi dn hi 0 inv_delay
Vdp dp 0 0
XSATP 0 dp hi 0 inv_delay

* the cell's devices alone, with the drain areas of its layout, for their capacitances

* input low, output high
XNLO hi 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XPLO hi 0 hi hi sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26

* input high, output low
XNHI 0 hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XPHI 0 hi hi hi sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26

.control
set num_threads=1
op
let vsup = v(hi)
let isat_n = -i(vdn)
let isat_p = i(vdp)

* gate and drain capacitance, mean of both input states
let cgg_n = (@m.xnlo.msky130_fd_pr__nfet_01v8[cgg] + @m.xnhi.msky130_fd_pr__nfet_01v8[cgg]) / 2
let cgg_p = (@m.xplo.msky130_fd_pr__pfet_01v8[cgg] + @m.xphi.msky130_fd_pr__pfet_01v8[cgg]) / 2
let cbd_n = (@m.xnlo.msky130_fd_pr__nfet_01v8[capbd] + @m.xnhi.msky130_fd_pr__nfet_01v8[capbd]) / 2
let cbd_p = (@m.xplo.msky130_fd_pr__pfet_01v8[capbd] + @m.xphi.msky130_fd_pr__pfet_01v8[capbd]) / 2
let cgd_n = @m.xnlo.msky130_fd_pr__nfet_01v8[cgdo]
let cgd_p = @m.xplo.msky130_fd_pr__pfet_01v8[cgdo]
let cload = 4 * (cgg_n + cgg_p) + cbd_n + cbd_p + cgd_n + cgd_p

* estimate per edge
let tphl = cload * vsup / (2 * isat_n)
let tplh = cload * vsup / (2 * isat_p)
let tpd = (tphl + tplh) / 2

let isat_n_ua = isat_n * 1e6
let isat_p_ua = isat_p * 1e6
let cgg_one_ff = (cgg_n + cgg_p) * 1e15
let cdrain_ff = (cbd_n + cbd_p + cgd_n + cgd_p) * 1e15
let cload_ff = cload * 1e15
let tphl_hand_ns = tphl * 1e9
let tplh_hand_ns = tplh * 1e9
let tpd_hand_ns = tpd * 1e9
echo isat_n_ua = $&isat_n_ua
echo isat_p_ua = $&isat_p_ua
echo cgg_one_ff = $&cgg_one_ff
echo cdrain_ff = $&cdrain_ff
echo cload_ff = $&cload_ff
echo tphl_hand_ns = $&tphl_hand_ns
echo tplh_hand_ns = $&tplh_hand_ns
echo tpd_hand_ns = $&tpd_hand_ns
.endc
.end
