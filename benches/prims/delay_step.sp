* inv_delay FO4 delay with an ideal 10 ps input edge
* The load is that of the delay bench (four copies, each loaded by four more); only the
* input edge differs, to separate the effect of the FO4 input edge from the hand estimate.
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 1n 10p 10p 10n 20n)
Xdut a y vdd 0 inv_delay
Xfan1 y f1 vdd 0 inv_delay
Xfan2 y f2 vdd 0 inv_delay
Xfan3 y f3 vdd 0 inv_delay
Xfan4 y f4 vdd 0 inv_delay
Xl11 f1 l11 vdd 0 inv_delay
Xl12 f1 l12 vdd 0 inv_delay
Xl13 f1 l13 vdd 0 inv_delay
Xl14 f1 l14 vdd 0 inv_delay
Xl21 f2 l21 vdd 0 inv_delay
Xl22 f2 l22 vdd 0 inv_delay
Xl23 f2 l23 vdd 0 inv_delay
Xl24 f2 l24 vdd 0 inv_delay
Xl31 f3 l31 vdd 0 inv_delay
Xl32 f3 l32 vdd 0 inv_delay
Xl33 f3 l33 vdd 0 inv_delay
Xl34 f3 l34 vdd 0 inv_delay
Xl41 f4 l41 vdd 0 inv_delay
Xl42 f4 l42 vdd 0 inv_delay
Xl43 f4 l43 vdd 0 inv_delay
Xl44 f4 l44 vdd 0 inv_delay
.control
set num_threads=1
tran 1p 22n 0 5p
let half = v(vdd)[0] / 2
meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
let tphl_step_ns = tphl * 1e9
let tplh_step_ns = tplh * 1e9
let tpd_step_ns = (tphl + tplh) / 2 * 1e9
echo tphl_step_ns = $&tphl_step_ns
echo tplh_step_ns = $&tplh_step_ns
echo tpd_step_ns = $&tpd_step_ns
.endc
.end
