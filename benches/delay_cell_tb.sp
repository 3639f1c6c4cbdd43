Isotol delay cell: delay against trim code, reset, power-down, and fed by the bias
.param vdd=1.2
* trim code bits, nominal code 11 = 01011
.param b0=1 b1=1 b2=0 b3=1 b4=0
* unit capacitor side of the short cell; the long one takes the default
.param cunit_s=11.76u
* second reset and PD; the trim runs move them past their end
.param trst=200u tpd=365u

* models for hand runs; signoff supplies its own for each corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/delay_cell.spice
.include ../build/xschem/bias.spice
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
* powered up from zero (uic): at slow_cold the operating point fails and leaves the cells' latches
* in a state that fires at the first release
VSUP VDD 0 pwl(0 0 2u {vdd})
* one cell each on its own supply branch, for its current
VCL VDD VDDL 0
VCS VDD VDDS 0
* DLY_RST: high through the power-up, then one 3.9 us clock at 25 us, as the logic restarts the
* ramps, and again at trst; PD from tpd. At slow_cold the first release after a long reset fires at
* once (doc/failures.md), so every ramp is timed from a one-clock restart.
VRST DLY_RST 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 25u 0 25.001u {vdd} 28.9u {vdd} 28.901u 0 {trst} 0 {trst+1n} {vdd} {trst+3.9u} {vdd} {trst+3.9u+1n} 0)
VPD PD 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
VW0 WTRIM0 0 {b0*vdd}
VW1 WTRIM1 0 {b1*vdd}
VW2 WTRIM2 0 {b2*vdd}
VW3 WTRIM3 0 {b3*vdd}
VW4 WTRIM4 0 {b4*vdd}

* CELLS ON AN IDEAL 100 NA
* the source stops at PD, as the bias output does
IIBL VDD IBL pwl(0 100n {tpd} 100n {tpd+1n} 0)
IIBS VDD IBS pwl(0 100n {tpd} 100n {tpd+1n} 0)
xlong VDDL 0 PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_L IBL delay_cell
xshort VDDS 0 PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_S IBS delay_cell cunit_l={cunit_s}

* CELLS FED BY THE BIAS
xbias VDD 0 PD IB_DET IB_AMP IB_CMP IB_DLS IB_DLL BIAS_OK bias
xld IB_DET IB_DET 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xla IB_AMP IB_AMP 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xlc IB_CMP IB_CMP 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xblong VDD 0 PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_LB IB_DLL delay_cell
xbshort VDD 0 PD DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 FIRE_SB IB_DLS delay_cell cunit_l={cunit_s}

* standard-cell inputs on the outputs
CFL FIRE_L 0 5f
CFS FIRE_S 0 5f
CFLB FIRE_LB 0 5f
CFSB FIRE_SB 0 5f
COK BIAS_OK 0 5f

.control
* nominal code, reset and power-down
tran 0.2u 380u 0 1u uic
let vhalf = 0.5*v(VDD)[0]
meas tran f_l when v(fire_l)=$&vhalf rise=1 from=28.901u
meas tran f_s when v(fire_s)=$&vhalf rise=1 from=28.901u
meas tran f_lb when v(fire_lb)=$&vhalf rise=1 from=28.901u
meas tran f_sb when v(fire_sb)=$&vhalf rise=1 from=28.901u
meas tran f_l2 when v(fire_l)=$&vhalf rise=1 from=203.901u
meas tran fire_rst find v(fire_l) at=200.2u
meas tran ramp_rst find v(xlong.ramp) at=201u
meas tran fire_pd find v(fire_l) at=375u
meas tran i_l find i(vcl) at=50u
meas tran i_s find i(vcs) at=50u
meas tran i_l_pd find i(vcl) at=375u
meas tran i_s_pd find i(vcs) at=375u
let t_long_us = 1e6*(f_l - 28.901u)
let t_short_us = 1e6*(f_s - 28.901u)
let t_long_bias_us = 1e6*(f_lb - 28.901u)
let t_short_bias_us = 1e6*(f_sb - 28.901u)
let t_long_again_us = 1e6*(f_l2 - 203.901u)
let fire_low_in_reset = fire_rst lt 0.1
let ramp_reset_mv = 1e3*ramp_rst
let fire_low_in_pd = fire_pd lt 0.1
let i_cell_na = 1e9*i_l
let i_cell_short_na = 1e9*i_s
let i_pd_na = 1e9*i_l_pd
let i_pd_short_na = 1e9*i_s_pd
echo "t_long_us = $&t_long_us"
echo "t_short_us = $&t_short_us"
echo "t_long_bias_us = $&t_long_bias_us"
echo "t_short_bias_us = $&t_short_bias_us"
echo "t_long_again_us = $&t_long_again_us"
echo "fire_low_in_reset = $&fire_low_in_reset"
echo "ramp_reset_mv = $&ramp_reset_mv"
echo "fire_low_in_pd = $&fire_low_in_pd"
echo "i_cell_na = $&i_cell_na"
echo "i_cell_short_na = $&i_cell_short_na"
echo "i_pd_na = $&i_pd_na"
echo "i_pd_short_na = $&i_pd_short_na"

* trim ends: code 0 and code 31
alterparam trst=1
alterparam tpd=1
alterparam b0=0
alterparam b1=0
alterparam b3=0
reset
tran 0.2u 160u 0 1u uic
let vhalf = 0.5*v(VDD)[0]
meas tran f_l when v(fire_l)=$&vhalf rise=1 from=28.901u
meas tran f_s when v(fire_s)=$&vhalf rise=1 from=28.901u
let t_long_code0_us = 1e6*(f_l - 28.901u)
let t_short_code0_us = 1e6*(f_s - 28.901u)
echo "t_long_code0_us = $&t_long_code0_us"
echo "t_short_code0_us = $&t_short_code0_us"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
tran 0.2u 300u 0 1u uic
let vhalf = 0.5*v(VDD)[0]
meas tran f_l when v(fire_l)=$&vhalf rise=1 from=28.901u
meas tran f_s when v(fire_s)=$&vhalf rise=1 from=28.901u
let t_long_code31_us = 1e6*(f_l - 28.901u)
let t_short_code31_us = 1e6*(f_s - 28.901u)
echo "t_long_code31_us = $&t_long_code31_us"
echo "t_short_code31_us = $&t_short_code31_us"
.endc
.end
