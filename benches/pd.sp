Isotol power-down current: PD high, clock running with the slowest allowed edges, stopped high, stopped low
.param vdd=1.2
.include ../spice/isotol.spice

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vpd_source pd_source 0 {vdd}
rpd pd_source pd 1k
vclk_source clk_source 0 pulse(0 {vdd} 0.977u 50n 50n 1.903u 3.90625u)
rclk clk_source clk 1k
rhigh_clk clk_high vdd 1k
rlow_clk clk_low 0 1k
rthr0 thr0 vdd 10k
rthr1 thr1 vdd 10k
rthr2 thr2 0 10k
rthr3 thr3 0 10k
rtrim trim 0 10k
rwtrim0 wtrim0 0 10k
rwtrim1 wtrim1 0 10k
rwtrim2 wtrim2 0 10k
rwtrim3 wtrim3 0 10k
rwtrim4 wtrim4 vdd 10k
rsource rfin 0 1156

* one macro each: clock running, stopped high, stopped low
vmeter_running vdd vdd_running 0
xrunning vdd_running 0 pd rfin clk thr0 thr1 thr2 thr3 trim wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 wake_running isotol
vmeter_high vdd vdd_high 0
xhigh vdd_high 0 pd rfin clk_high thr0 thr1 thr2 thr3 trim wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 wake_high isotol
vmeter_low vdd vdd_low 0
xlow vdd_low 0 pd rfin clk_low thr0 thr1 thr2 thr3 trim wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 wake_low isotol
cwake_running wake_running 0 2p
cwake_high wake_high 0 2p
cwake_low wake_low 0 2p

.control
option method=gear reltol=1e-4 chgtol=1e-16
tran 50n 100u 0 0.5u
meas tran running avg i(vmeter_running) from=60u to=100u
meas tran high avg i(vmeter_high) from=60u to=100u
meas tran low avg i(vmeter_low) from=60u to=100u
let i_pd_na = running * 1e9
print i_pd_na
let i_pd_na = high * 1e9
print i_pd_na
let i_pd_na = low * 1e9
print i_pd_na
.endc
.end
