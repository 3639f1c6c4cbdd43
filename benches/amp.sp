Isotol baseband amplifier: loop margin, offset, band, swing, recovery and current
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/bbamp.spice
.include ../build/xschem/comp.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* the reference feeds the amplifier and the comparator; its other outputs sink into diodes, as
* the blocks' input mirrors do
VDD vdd 0 {vdd}
VAMPSUP vdd vdda 0
xbias vdd 0 pd ib_det ib ibc ib_dls ib_dll bias_ok bias
xload_det ib_det ib_det 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_dls ib_dls ib_dls 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_dll ib_dll ib_dll 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
COK bias_ok 0 5f

* DETECTOR MODEL
* 200k rhigh and 1 pF on each output. The envelope is a current out of VDET:
* 275 nA for the 55 mV step of -40 dBm at tt (three periods of the 14 kHz pattern),
* then 500 nA for one 100 mV burst of -20 dBm, which ends at 340 us;
* recovery is the time from then until VAMP is back within 10% of its excursion
VDB vb 0 {vdd-0.4}
XRD vb vdet 0 rhigh w=0.5e-6 l=61.8e-6 m=1 b=0
XRR vb vrep 0 rhigh w=0.5e-6 l=61.8e-6 m=1 b=0
CDET vdet 0 1p
CREP vrep 0 1p
IENV vdet 0 dc 0 ac 1 pulse(0 275n 20u 3u 3u 32.7u 71.43u 3)
IOVL vdet 0 dc 0 pulse(0 500n 300u 2u 2u 36u 1 1)
IREP vrep 0 dc 0 ac 0

* CONTROL INPUTS
VPD pdin 0 0
RPD pdin pd 1k
VSET setin 0 0
RSET setin settle 1k

* AMPLIFIER AND ITS LOAD
xdut vdda 0 pd settle vdet vrep vamp vref ib bbamp
* the inputs sit on high-ohmic feedback elements, so their DC level is poorly conditioned: the
* operating point starts them, VAMP and VREF at VREF's level, the divider's tap 3/8 up from ground
* (VREF measures 0.372 to 0.373 VDD in the model bench at the three corners)
.nodeset v(xdut.inn)={0.375*vdd} v(xdut.inp)={0.375*vdd} v(vamp)={0.375*vdd} v(vref)={0.375*vdd}
xload vdd 0 pd settle vamp comp ibc comp
CCOMP comp 0 5f
xgate compb comp vdd 0 sg13g2_inv_1
CGATE compb 0 5f

.control
op
let i_amp_ua = i(vampsup)*1e6
let out_offset_mv = (v(vamp)-v(vref))*1e3
print i_amp_ua out_offset_mv
let supply = v(vdd)
set supply = "$&supply"

* BAND, EXCITED AT VDET
ac dec 20 10 10meg
let h = db(v(vamp)/(v(vdet)-v(vrep)))
meas ac gain_db find h at=14e3
meas ac h_max max h
let h_drop = h - h_max + 3
meas ac f_hp when h_drop=0 rise=1
meas ac f_lp when h_drop=0 fall=last
let f_hp_khz = f_hp/1e3
let f_lp_khz = f_lp/1e3
print f_hp_khz f_lp_khz

* LOOP GAIN
* A signal on the non-inverting input is a series voltage at the inverting gate,
* so the loop gain is the fed-back voltage over the error voltage, both probed.
alter IENV ac=0
alter IREP ac=1
ac dec 40 1k 100meg
let loop = v(xdut.inn)/(v(xdut.inp)-v(xdut.inn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_listen when loop_db=0 fall=1
meas ac phase_listen find loop_deg when loop_db=0 fall=1
* margin in (-180, 180]: a continuous phase past -180 reads as a negative margin
let pm_listen = 180 + phase_listen
if pm_listen > 180
  let pm_listen = pm_listen - 360
end
print pm_listen
set pm_listen = "$&pm_listen"

* SETTLE high keeps the loop closed through 10M across Cf
alter VSET dc=$supply
ac dec 40 1k 100meg
let loop = v(xdut.inn)/(v(xdut.inp)-v(xdut.inn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_settle when loop_db=0 fall=1
meas ac phase_settle find loop_deg when loop_db=0 fall=1
let pm_settle = 180 + phase_settle
if pm_settle > 180
  let pm_settle = pm_settle - 360
end
print pm_settle
let pm_deg = min(pm_settle, $pm_listen)
print pm_deg
alter VSET dc=0

* PATTERN, THEN OVERLOAD
tran 0.2u 400u
meas tran vamp_max max v(vamp) from=20u to=240u
meas tran vamp_min min v(vamp) from=20u to=240u
meas tran vamp_rest find v(vamp) at=298u
meas tran vamp_burst max v(vamp) from=300u to=340u
let level = vamp_rest + 0.1*(vamp_burst - vamp_rest)
meas tran t_back when v(vamp)=$&level fall=1 from=330u
let t_recover_us = t_back*1e6 - 340
print t_recover_us
.endc
.end
