Isotol listening current: no RF, 256 kHz clock, routed logic on transistors
.param vdd=1.2
.include ../spice/isotol.spice

* SUPPLY AND PINS
* the host drives PD and CLK 10 mV inside the rails; straps are wires
vsupply vdd 0 {vdd}
vmeter vdd vdd_macro 0
vpd_source pd_source 0 pwl(0 {vdd-0.01} 10u {vdd-0.01} 10.005u 0.01)
rpd pd_source pd 1k
vclk_source clk_source 0 pulse(0.01 {vdd-0.01} 0.977u 2n 2n 1.951u 3.90625u)
rclk clk_source clk 1k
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
xchip vdd_macro 0 pd rfin clk thr0 thr1 thr2 thr3 trim wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 wake isotol
cwake wake 0 2p

.control
* the chain's transient settings (benches/macro.py, LOGIC_OPTIONS); SETTLE ends near 150 us,
* the average spans ten whole clock periods after it
option method=gear reltol=1e-4 chgtol=1e-16
tran 100n 222u 0 1u
meas tran supply avg i(vmeter) from=180u to=219.0625u
let i_listen_ua = supply * 1e6
print i_listen_ua
* the logic's own rail behind its power switch: mean drop and deepest dip at a clock edge
meas tran supply_v avg v(vdd) from=180u to=219.0625u
meas tran logic_rail_mean avg v(xchip.vdd_logic) from=180u to=219.0625u
meas tran logic_rail_min min v(xchip.vdd_logic) from=180u to=219.0625u
let logic_drop_mv = (supply_v - logic_rail_mean) * 1e3
print logic_drop_mv
let logic_dip_mv = (supply_v - logic_rail_min) * 1e3
print logic_dip_mv
.endc
.end
