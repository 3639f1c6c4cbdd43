Isotol logic and its power switch: supply current in power-down and while listening, on transistors
.param vdd=1.2
.param period=3.90625u
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/flow/isotol_logic.spice
.include ../build/xschem/logic_power.spice
.option method=gear reltol=1e-4 chgtol=1e-16
* With the default chgtol, gear stops at a clock edge of the cell netlist ("timestep too small").
* No .temp: ngspice's default is 27 C, and signoff sets the corner's.

* SUPPLIES
vsupply vdd 0 {vdd}
vlevel  hi  0 {vdd}

* HOST INPUTS
* drivers of 1 kOhm with the pin's wire
* power-down with CLK running (256 kHz, the datasheet's slowest edges, 20 ns) for five clocks,
* held high from 20 us, held low from 40 us, running again from 60 us; then listening, with
* PD falling at 61 us (1 ns edge) and no COMP edge
vclock_first  clock_a      0       pulse(0 {vdd} 0   20n 20n {period/2-20n} {period} 5)
vclock_held   clock_b      clock_a pulse(0 {vdd} 20u 20n 20n {20u-20n}       1)
vclock_again  clock_source clock_b pulse(0 {vdd} 60u 20n 20n {period/2-20n} {period})
rclock        clock_source clock   1k
cclock        clock        0       20f
vpd           pd_source    0       pulse({vdd} 0 61u 1n 1n 1 2)
rpd           pd_source    pd      1k
cpd           pd           0       20f

* DEVICE UNDER TEST
* the logic on its own rail behind the switch, as in the macro
xlogic vdd_logic 0 clock pd hi hi hi 0 0 0 0 0 0 logic_wake logic_settle logic_restart isotol_logic
xpower vdd 0 pd logic_wake logic_settle logic_restart vdd_logic wake settle restart logic_power

* analog inputs behind the outputs
cwake    wake    0 5f
csettle  settle  0 5f
crestart restart 0 5f

* MEASUREMENTS
* averages over whole clocks; SETTLE ends 34 clocks (133 us) after PD falls
.tran 10n 232u
.meas tran i_running avg i(vsupply) from={period}           to={5*period}
.meas tran i_high    avg i(vsupply) from=30u                to=40u
.meas tran i_low     avg i(vsupply) from=50u                to=60u
.meas tran i_listen  avg i(vsupply) from={60u+36*period} to={60u+44*period}
.meas tran settle_end find v(settle) at={60u+36*period}
* the logic's rail: in power-down, and its lowest and mean while listening
.meas tran rail_pd       avg v(vdd_logic) from=50u to=60u
.meas tran rail_min      min v(vdd_logic) from={60u+36*period} to={60u+44*period}
.meas tran rail_mean     avg v(vdd_logic) from={60u+36*period} to={60u+44*period}
* outputs in power-down (WAKE low, SETTLE and DLY_RST high as in reset), and WAKE through PD's release
.meas tran wake_pd_max max v(wake) from=5u to=60u
.meas tran parked_pd_min min par('min(v(settle), v(restart))') from=5u to=60u
.meas tran wake_release_max max v(wake) from=60u to=70u
.meas tran i_pd_clock_running_na param='-i_running*1e9'
.meas tran i_pd_clock_high_na    param='-i_high*1e9'
.meas tran i_pd_clock_low_na     param='-i_low*1e9'
.meas tran i_listen_na           param='-i_listen*1e9'
.meas tran settle_over           param='settle_end < vdd/2'
.end
