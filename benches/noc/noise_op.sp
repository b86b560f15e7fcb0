* NOC stage noise currents at the switching point
* .noise does not run under KLU, which the sign-off header may select
.option sparse

* Each stage kind with its switching input tied to its output, and a unit AC current
* into that node, so that inoise is the stage's noise current
Vdd_nand vdd_nand 0 {vdd}
Xm_nand vdd_nand vdd_nand y_nand y_nand vdd_nand 0 noc_nand3
Iac_nand 0 y_nand dc 0 ac 1
Vdd_delay vdd_delay 0 {vdd}
Xm_delay y_delay y_delay vdd_delay 0 noc_delay
Iac_delay 0 y_delay dc 0 ac 1
Vdd_drv1 vdd_drv1 0 {vdd}
Xm_drv1 y_drv1 y_drv1 vdd_drv1 0 noc_drv1
Iac_drv1 0 y_drv1 dc 0 ac 1
Vdd_drv2 vdd_drv2 0 {vdd}
Xm_drv2 y_drv2 y_drv2 vdd_drv2 0 noc_drv2
Iac_drv2 0 y_drv2 dc 0 ac 1
Vdd_drv3 vdd_drv3 0 {vdd}
Xm_drv3 y_drv3 y_drv3 vdd_drv3 0 noc_drv3
Iac_drv3 0 y_drv3 dc 0 ac 1

* On-currents into an output held at VDD/2, input at either rail
Vdd_on vdd_on 0 {vdd}
Xr_nand vdd_on vdd_on 0 r_nand vdd_on 0 noc_nand3
Vr_nand r_nand 0 {vdd/2}
Xf_nand vdd_on vdd_on vdd_on f_nand vdd_on 0 noc_nand3
Vf_nand f_nand 0 {vdd/2}
Xr_delay 0 r_delay vdd_on 0 noc_delay
Vr_delay r_delay 0 {vdd/2}
Xf_delay vdd_on f_delay vdd_on 0 noc_delay
Vf_delay f_delay 0 {vdd/2}
Xr_drv1 0 r_drv1 vdd_on 0 noc_drv1
Vr_drv1 r_drv1 0 {vdd/2}
Xf_drv1 vdd_on f_drv1 vdd_on 0 noc_drv1
Vf_drv1 f_drv1 0 {vdd/2}
Xr_drv2 0 r_drv2 vdd_on 0 noc_drv2
Vr_drv2 r_drv2 0 {vdd/2}
Xf_drv2 vdd_on f_drv2 vdd_on 0 noc_drv2
Vf_drv2 f_drv2 0 {vdd/2}
Xr_drv3 0 r_drv3 vdd_on 0 noc_drv3
Vr_drv3 r_drv3 0 {vdd/2}
Xf_drv3 vdd_on f_drv3 vdd_on 0 noc_drv3
Vf_drv3 f_drv3 0 {vdd/2}

.control
set num_threads=1
op
foreach stage nand delay drv1 drv2 drv3
  let vm = v(y_$stage)
  let im = -i(vdd_$stage)
  let irise = i(vr_$stage)
  let ifall = -i(vf_$stage)
  echo stage $stage vm = $&vm im = $&im irise = $&irise ifall = $&ifall >> noise_op.txt
end

* Noise from 1 MHz to 100 GHz, 10 points a decade
foreach stage nand delay drv1 drv2 drv3
  noise v(y_$stage) iac_$stage dec 10 1e6 1e11
  setplot previous
  wrdata noise_$stage inoise_spectrum onoise_spectrum
  setplot op1
end
.endc
.end
