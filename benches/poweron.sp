Isotol power-on: 10 us supply ramp with PD low and the clock running, flops preset to WAKE = 1; bias and routed logic on transistors
.param vdd=1.2
* supply ramp, release of the preset
.param tramp=10u trelease=5u
.include ../spice/isotol.spice

* SUPPLY AND PINS
* battery insertion: the host keeps PD low and its clock running, its levels 10 mV inside the rails
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vpd_source pd_source 0 0.01
rpd pd_source pd 1k
* the host's clock from the same battery: its swing follows the supply; 20 ns edges (the pin allows
* 50), which carried the transient furthest: it stopped at 10.7 us with 2 ns edges, 24.4 us with 50 ns
vclock_phase clock_phase 0 pulse(0 1 0.977u 20n 20n 1.933u 3.90625u)
bclk_source clk_source 0 v = 0.01 + (v(vdd) - 0.02) * v(clock_phase)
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
xchip vdd 0 pd rfin clk thr0 thr1 thr2 thr3 trim wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 wake isotol
cwake wake 0 2p

* BATTERY INSERTION
* every node starts at zero (uic); under uic the bias cell's operating-point hint (.nodeset) would
* start d at 0.145 V, and BIAS_OK then follows the supply from 0.3 to 0.78 V before the reference runs
.ic v(xchip.xcore.xbias.d)=0 v(xchip.xcore.xbias.vgp)=0 v(xchip.xcore.xbias.vgn)=0

* WRONG START: WAKE = 1
* Each preset flop (sg13g2_dfrbpq_1, Q = net5) has its slave node net5 pulled to the logic's rail
* and its master node net6 to ground through 1 kOhm from time zero, while the supply ramps; the pulls
* fade out in 10 ns at trelease (0.6 V), 2.5 us before the supply is valid. Pulls faded over 1 us
* stopped the transient during the fade ("timestep too small"), as did a smooth ngspice switch.
* Flops of the routed netlist: x9, x11 reset synchroniser (released, the worst state), x1, x2 state
* (not SETTLING, so SETTLE = 0), x32 count[4] (WAKE). The instance numbers follow the routed
* netlist: if they drift, WAKE is not high at the release and the deck fails (wake_preset).
vforce force 0 pwl(0 1 {trelease} 1 {trelease+10n} 0)
bforce_x9_slave xchip.xlogic.x9.net5 xchip.vdd_logic i = v(force) * (v(xchip.xlogic.x9.net5) - v(xchip.vdd_logic)) / 1k
bforce_x9_master xchip.xlogic.x9.net6 0 i = v(force) * v(xchip.xlogic.x9.net6) / 1k
bforce_x11_slave xchip.xlogic.x11.net5 xchip.vdd_logic i = v(force) * (v(xchip.xlogic.x11.net5) - v(xchip.vdd_logic)) / 1k
bforce_x11_master xchip.xlogic.x11.net6 0 i = v(force) * v(xchip.xlogic.x11.net6) / 1k
bforce_x1_slave xchip.xlogic.x1.net5 xchip.vdd_logic i = v(force) * (v(xchip.xlogic.x1.net5) - v(xchip.vdd_logic)) / 1k
bforce_x1_master xchip.xlogic.x1.net6 0 i = v(force) * v(xchip.xlogic.x1.net6) / 1k
bforce_x2_slave xchip.xlogic.x2.net5 xchip.vdd_logic i = v(force) * (v(xchip.xlogic.x2.net5) - v(xchip.vdd_logic)) / 1k
bforce_x2_master xchip.xlogic.x2.net6 0 i = v(force) * v(xchip.xlogic.x2.net6) / 1k
bforce_x32_slave xchip.xlogic.x32.net5 xchip.vdd_logic i = v(force) * (v(xchip.xlogic.x32.net5) - v(xchip.vdd_logic)) / 1k
bforce_x32_master xchip.xlogic.x32.net6 0 i = v(force) * v(xchip.xlogic.x32.net6) / 1k

.control
* the transistor-logic settings of pd and iq (benches/macro.py, LOGIC_OPTIONS), and trtol = 1 (the
* default is 7): without it the transient stopped at the clock edge at 28.3 us; with it a hand run
* passed that edge to 32 us in 812 s of one thread, about twice the time
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
save vdd wake xchip.bias_ok xchip.settle
* trelease as in the pulls above; the record ends six clocks after the reset synchroniser releases
let trelease = 5u
tran 100n 40u 0 1u uic
let vtop = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vtop

* the preset took: WAKE high just before the release
let tpreset = trelease - 10n
meas tran wake_release find v(wake) at=$&tpreset
meas tran vdd_release find v(vdd) at=$&tpreset
let wake_preset = wake_release gt 0.5*vdd_release

* WAKE after the supply is valid
* The pulls are gone 2.5 us before the supply reaches 0.9 V, with BIAS_OK low: the reset reaches
* WAKE through the reset synchroniser, a buffer, count[4], an AND, the output mux and the switch's
* isolation gate into the pin's 2 pF, about 0.1 us at 0.6 V (wake_clear_ns). The check starts 0.1 us
* after 0.9 V, where the same path is faster still.
meas tran t_valid when v(vdd)=0.9 rise=1
let t_check = t_valid + 0.1u
let late = time ge t_check
let wake_high = (v(wake) gt 0.5*v(vdd)) * late
let wake_late = vecmax(wake_high)
* a wrong start that did not take, or a record cut short, shows nothing: each counts as a failure
let complete = time[length(time)-1] ge 39.9u
let wake_after_powerup = ((wake_late gt 0.5) + (wake_preset lt 0.5) + (complete lt 0.5)) gt 0.5
let vclear = 0.5*vdd_release
meas tran t_wake_clear when v(wake)=$&vclear fall=1 td=$&tpreset

* BIAS_OK, then SETTLE held high from the reset's release
meas tran t_bias_ok when v(xchip.bias_ok)=$&vhalf rise=1
let bias_ok_us = t_bias_ok * 1e6
meas tran settle_low min v(xchip.settle) from=20u to=40u
let settle_held = settle_low gt vhalf
let wake_clear_ns = (t_wake_clear - trelease) * 1e9
echo "wake_after_powerup = $&wake_after_powerup"
echo "wake_preset = $&wake_preset"
echo "wake_clear_ns = $&wake_clear_ns"
echo "bias_ok_us = $&bias_ok_us"
echo "settle_held = $&settle_held"
.endc
.end
