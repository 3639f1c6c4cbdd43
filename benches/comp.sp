Isotol comparator: offset over hysteresis, delay and current
.param vdd=1.2
.param vrest={0.375*vdd}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/comp.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* the reference's other outputs sink into diodes, as the blocks' input mirrors do
VDD vdd 0 {vdd}
VCOMPSUP vdd vddc 0
xbias vdd 0 pd ib_det ib_amp ib ib_dls ib_dll bias_ok bias
xload_det ib_det ib_det 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_dls ib_dls ib_dls 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_dll ib_dll ib_dll 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
COK bias_ok 0 5f

* CONTROL INPUTS
VPD pdin 0 0
RPD pdin pd 1k
VSET setin 0 dc 0 pwl(0 {vdd} 60u {vdd} 60.001u 0)
RSET setin settle 1k

* INPUT
* transient: held at rest while SETTLE precharges the reference, then 70 mV envelope edges
* in 5 us across the reference; VSTEP is swept for the trip points
VIN vin 0 dc {vrest} pwl(0 {vrest} 80u {vrest} 85u {vrest-0.035} 110u {vrest-0.035}
+ 115u {vrest+0.035} 140u {vrest+0.035} 145u {vrest-0.035})
VSTEP vstep vin 0
RIN vstep vamp 20k
CIN vamp 0 0.5p

* COMPARATOR AND ITS LOAD
xdut vddc 0 pd settle vamp comp ib comp
CCOMP comp 0 5f
xgate compb comp vdd 0 sg13g2_inv_1
CGATE compb 0 5f

* STATIC TRIP POINTS
* The reference is held at rest through RHOLD for the sweeps only. A ramp can't give them:
* regeneration is slow at small overdrive, and a ramp slow enough is followed by the reference.
VHOLD hold 0 {vrest}
RHOLD hold xdut.ref 1
* the latch's low state, else the first point needs ngspice's transient fallback
.nodeset v(xdut.a)={vdd-0.01} v(xdut.b)={vdd-0.42} v(xdut.out)=0 v(xdut.outb)={vdd} v(comp)=0 v(compb)={vdd}
+ v(xdut.om)=0.28 v(xdut.cs)=0.22 v(xdut.ct)=0.22 v(ib)=0.25 v(xdut.pdb)={vdd} v(xdut.settleb)={vdd}
+ v(xdut.pre)={vrest} v(xdut.ref)={vrest}

.control
dc VSTEP -0.03 0.03 0.0002
let half = v(vdd)[0]/2
set half = "$&half"
let out = v(xdut.out)
meas dc up when out=$half rise=1
set up = "$&up"
dc VSTEP 0.03 -0.03 -0.0002
let out = v(xdut.out)
meas dc down when out=$half fall=1
let hyst_mv = ($up - down)*1e3
let offset_mv = ($up + down)/2*1e3
let offset_over_hyst = offset_mv/hyst_mv
print hyst_mv offset_mv offset_over_hyst

* released reference, real SETTLE
alter RHOLD resistance=1e15
tran 0.1u 160u
meas tran comp_settle max v(comp) from=1u to=60u
meas tran i_comp avg i(vcompsup) from=70u to=80u
let i_comp_ua = i_comp*1e6
print i_comp_ua
meas tran t_cross_rise when v(vamp)=v(xdut.ref) rise=1 from=110u
meas tran t_comp_rise when v(comp)=$half rise=1 from=110u
meas tran t_cross_fall when v(vamp)=v(xdut.ref) fall=1 from=140u
meas tran t_comp_fall when v(comp)=$half fall=1 from=140u
let t_delay_us = max(t_comp_rise - t_cross_rise, t_comp_fall - t_cross_fall)*1e6
print t_delay_us

.endc
.end
