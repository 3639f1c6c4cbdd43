Isotol bias start-up: supply ramps of 10 us and 10 ms, a dip to 0.6 V and a PD release
.param vdd=1.2
* supply and PD event times; the second run moves them past its end
.param tramp=10u tdip=100u tpd=260u

* models for hand runs; signoff supplies its own for each corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/bias.spice
.option method=gear reltol=1e-4

* SUPPLY AND CONTROL
* dc value for the operating point, pwl for the transients
VSUP VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+10u} 0.6 {tdip+60u} 0.6 {tdip+70u} {vdd})
VPD PD 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tpd+40u} {vdd} {tpd+40u+1n} 0)

* DEVICE UNDER TEST
xbias VDD 0 PD IB_DET IB_AMP IB_CMP IB_DLS IB_DLL BIAS_OK bias

* block loads: each block sinks its IB into a diode
xld IB_DET IB_DET 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xla IB_AMP IB_AMP 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xlc IB_CMP IB_CMP 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xls IB_DLS IB_DLS 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
* reference current probe
VPROBE IB_DLL PROBE 0
xll PROBE PROBE 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
* standard-cell input on BIAS_OK
COK BIAS_OK 0 5f

.control
* reference: started from its operating point
op
let iref_op = i(vprobe)
set iref_op = $&iref_op

* fast ramp, dip and PD release
tran 50n 400u
meas tran i_ramp find i(vprobe) at=95u
meas tran i_dip find i(vprobe) at=250u
meas tran i_pd find i(vprobe) at=395u
meas tran ok_ramp find v(bias_ok) at=95u
meas tran ok_low find v(bias_ok) at=150u
meas tran ok_dip find v(bias_ok) at=250u
meas tran ok_pd find v(bias_ok) at=295u
let vhalf = 0.5*v(VDD)[length(v(VDD))-1]
meas tran t_ok when v(bias_ok)=$&vhalf rise=1 td=300u
* rising edges of BIAS_OK above 0.5 V of supply: power-up, after the dip, after PD
define rises(x) mean(x[1,length(x)-1] gt x[0,length(x)-2])*(length(x)-1)
let okhigh = (v(bias_ok) gt 0.5*v(VDD))*(v(VDD) gt 0.5)
let edges_fast = rises(okhigh)
* keep the figures across the reset
let vtop = 2*vhalf
set i_ramp = $&i_ramp
set i_dip = $&i_dip
set i_pd = $&i_pd
set ok_ramp = $&ok_ramp
set ok_low = $&ok_low
set ok_dip = $&ok_dip
set ok_pd = $&ok_pd
set t_ok = $&t_ok
set vtop = $&vtop
set edges_fast = $&edges_fast

* slow ramp alone
alterparam tramp=10m
alterparam tdip=20m
alterparam tpd=20m
reset
tran 10u 10.2m 0 2u
meas tran i_slow find i(vprobe) at=10.2m
meas tran ok_slow find v(bias_ok) at=10.2m
let okhigh = (v(bias_ok) gt 0.5*v(VDD))*(v(VDD) gt 0.5)
let edges_slow = rises(okhigh)

* a ratio above one counts as badly as one below
define lower(p, q) (p lt q)*p + (p ge q)*q
define dev(r) lower(r, 1/r)
let iref = $iref_op
let rmin = lower(lower(dev($i_ramp/iref), dev($i_dip/iref)), lower(dev($i_pd/iref), dev(i_slow/iref)))
let iref_na = 1e9*iref
let t_bias_ok_us = 1e6*($t_ok - 300u)
let vhalf = 0.5*$vtop
let bias_ok_after_ramp = ($ok_ramp gt vhalf)*(ok_slow gt vhalf)
let bias_ok_low_in_dip = $ok_low lt 0.3
let bias_ok_after_dip = $ok_dip gt vhalf
let bias_ok_low_in_pd = $ok_pd lt 0.5*vhalf
* one clean edge per event, no chatter
let bias_ok_clean = (abs($edges_fast - 3) lt 0.5)*(abs(edges_slow - 1) lt 0.5)
echo "iref_ratio = $&rmin"
echo "iref_na = $&iref_na"
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "bias_ok_after_ramp = $&bias_ok_after_ramp"
echo "bias_ok_low_in_dip = $&bias_ok_low_in_dip"
echo "bias_ok_after_dip = $&bias_ok_after_dip"
echo "bias_ok_low_in_pd = $&bias_ok_low_in_pd"
echo "bias_ok_clean = $&bias_ok_clean"
.endc
.end
