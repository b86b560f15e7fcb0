* NOC stage static case: each stage held at its switching point with its noise source
* .noise does not run under KLU, which the sign-off header may select
.option sparse
Vdd vdd 0 {vdd}

* Each stage kind with its switching input tied to its output, loaded by its next stage's
* input as in the block; the load's output is held, so that its own noise stays out
Xs_nand vdd vdd y_nand y_nand vdd 0 noc_nand3
Xl_nand y_nand l_nand vdd 0 noc_delay
Vl_nand l_nand 0 {vdd/2}
Xs_delay y_delay y_delay vdd 0 noc_delay
Xl_delay y_delay l_delay vdd 0 noc_delay
Vl_delay l_delay 0 {vdd/2}
Xs_drv1 y_drv1 y_drv1 vdd 0 noc_drv1
Xl_drv1 y_drv1 l_drv1 vdd 0 noc_drv2
Vl_drv1 l_drv1 0 {vdd/2}
Xs_drv2 y_drv2 y_drv2 vdd 0 noc_drv2
Xl_drv2 y_drv2 l_drv2 vdd 0 noc_drv3
Vl_drv2 l_drv2 0 {vdd/2}
Xs_drv3 y_drv3 y_drv3 vdd 0 noc_drv3
Cl_drv3 y_drv3 0 1p

* Unit AC current for .noise, and the stage's Gaussian noise source
Iac_nand 0 y_nand dc 0 ac 1
Inoise_nand 0 y_nand dc 0 trrandom(2 {nt} 0 {na_nand} 0)
Iac_delay 0 y_delay dc 0 ac 1
Inoise_delay 0 y_delay dc 0 trrandom(2 {nt} 0 {na_delay} 0)
Iac_drv1 0 y_drv1 dc 0 ac 1
Inoise_drv1 0 y_drv1 dc 0 trrandom(2 {nt} 0 {na_drv1} 0)
Iac_drv2 0 y_drv2 dc 0 ac 1
Inoise_drv2 0 y_drv2 dc 0 trrandom(2 {nt} 0 {na_drv2} 0)
Iac_drv3 0 y_drv3 dc 0 ac 1
Inoise_drv3 0 y_drv3 dc 0 trrandom(2 {nt} 0 {na_drv3} 0)
.end
