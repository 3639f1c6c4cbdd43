Isotol power-down current: PD high, clock running with the slowest allowed edges, stopped high, stopped low; routed logic on transistors
.param vdd=1.2
.include ../spice/isotol.spice

* SUPPLY AND PINS
* the host drives PD and CLK 10 mV inside the rails; straps are wires
* powered up from zero (uic): at slow_cold the operating point of the whole macro fails
vsupply vdd 0 pwl(0 0 0.5u {vdd})
vpd_source pd_source 0 pwl(0 0 0.5u {vdd-0.01})
rpd pd_source pd 1k
vclk_source clk_source 0 pulse(0.01 {vdd-0.01} 0.977u 50n 50n 1.903u 3.90625u)
rclk clk_source clk 1k
vclk_high_source clk_high_source 0 pwl(0 0 0.5u {vdd-0.01})
rhigh_clk clk_high_source clk_high 1k
vclk_low_source clk_low_source 0 0.01
rlow_clk clk_low_source clk_low 1k
vthr0 thr0 vdd 0
vthr1 thr1 vdd 0
vthr2 thr2 0 0
vthr3 thr3 0 0
vtrim trim 0 0
vwtrim0 wtrim0 0 0
vwtrim1 wtrim1 0 0
vwtrim2 wtrim2 0 0
vwtrim3 wtrim3 0 0
vwtrim4 wtrim4 vdd 0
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
* ten whole clock periods after 30 us of settling
tran 100n 70u 0 1u uic
meas tran running avg i(vmeter_running) from=30.9375u to=70u
meas tran high avg i(vmeter_high) from=30.9375u to=70u
meas tran low avg i(vmeter_low) from=30.9375u to=70u
let i_pd_na = running * 1e9
print i_pd_na
let i_pd_na = high * 1e9
print i_pd_na
let i_pd_na = low * 1e9
print i_pd_na
.endc
.end
