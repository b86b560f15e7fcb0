* NOC jitter: the tran bench's stimulus with a noise source on every stage net
Vdd vdd 0 {vdd}
* Sources and loads of the bench
Vclkin clkin 0 pulse({vdd} 0 24.95n 0.1n 0.1n 24.9n 50n)
Ven en 0 pwl(0 0 19.95n 0 20.05n {vdd})
Cclk clk 0 1p
Cclkb clkb 0 1p
Xdut clkin en clk clkb vdd 0 noc
.end
