Isotol comparator: output edges into the logic's clock pins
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
VDD vdd 0 {vdd}
xbias vdd 0 0 ib_det ib_amp ib ib_dls ib_dll bias_ok bias
xload_det ib_det ib_det 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_dls ib_dls ib_dls 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_dll ib_dll ib_dll 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
COK bias_ok 0 5f

* INPUT
* The reference is held at rest; the input ramps by 80 mV in 2 us, about an envelope edge at
* -40 dBm, through both trip points, and rests past each long enough to regenerate.
VHOLD hold 0 {vrest}
RHOLD hold xdut.ref 1
VIN vin 0 dc {vrest-0.04} pwl(0 {vrest-0.04} 0.5u {vrest-0.04} 2.5u {vrest+0.04} 6u {vrest+0.04} 8u {vrest-0.04})
RIN vin vamp 20k
CIN vamp 0 0.5p

* COMPARATOR AND ITS LOAD
* a kit buffer, as the logic's first cell, and the wire to the logic
xdut vdd 0 0 0 vamp comp ib comp
xlogic comp_in comp vdd 0 sg13g2_buf_1
CCOMP comp 0 10f
.nodeset v(xdut.out)=0 v(comp)=0 v(ib)=0.25

.control
* the step is bounded so that no step spans an edge
tran 0.1n 11u 0 0.25n
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran rise_start when v(comp)=$&low rise=1
meas tran rise_end when v(comp)=$&high rise=1
meas tran fall_start when v(comp)=$&high fall=1
meas tran fall_end when v(comp)=$&low fall=1
let rise_ns = (rise_end - rise_start)*1e9
let fall_ns = (fall_end - fall_start)*1e9
print rise_ns fall_ns
let comp_edge_ns = max(rise_ns, fall_ns)
print comp_edge_ns
.endc
.end
