Isotol noise at the comparator input over its hysteresis, from .noise
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/envdet.spice
.include ../build/xschem/bbamp.spice
.include ../build/xschem/comp.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VPD pd 0 0
VSET settle 0 0
xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias
xload_dls ib_dls ib_dls 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_dll ib_dll ib_dll 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
COK bias_ok 0 5f

* RF PORT
* the board match's resistance at 5.8 GHz, quiet
VSOURCE rfin_source 0 dc 0 ac 1
RSOURCE rfin_source rfin 1156

* CHAIN
xenvdet vdd 0 pd rfin vdet vrep ib_det envdet
xbbamp vdd 0 pd settle vdet vrep vamp vref ib_amp bbamp
xcomp vdd 0 pd settle vamp comp ib_cmp comp
xlogic comp_in comp vdd 0 sg13g2_buf_1

* COMPARATOR TRIP POINTS
* a copy of the comparator on its own reference, with its REF held at VAMP's rest, swept across it
VREST rest 0 0.45
VSTEP vstep rest 0
RHOLD rest xtrip.ref 1
xbias_trip vdd 0 pd ibt_det ibt_amp ib_trip ibt_dls ibt_dll bias_ok_trip bias
xload_tdet ibt_det ibt_det 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_tamp ibt_amp ibt_amp 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_tdls ibt_dls ibt_dls 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xload_tdll ibt_dll ibt_dll 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xtrip vdd 0 pd settle vstep trip ib_trip comp
* both latches low: with an input at its reference a comparator has two states, and Newton fails between them
.nodeset v(xtrip.a)={vdd-0.01} v(xtrip.b)={vdd-0.42} v(xcomp.a)={vdd-0.01} v(xcomp.b)={vdd-0.42}

.control
* noise over the envelope band; devices are silent in a transient, so this is the estimate
noise v(vamp) vsource dec 40 500 60k
setplot noise2
let vamp_noise_uv = onoise_total*1e6
print vamp_noise_uv
set vamp_noise = "$&onoise_total"

* hysteresis of the copy
dc VSTEP -0.03 0.03 0.0002
let half = v(vdd)[0]/2
let out = v(xtrip.out)
meas dc up when out=half rise=1
set up = "$&up"
dc VSTEP 0.03 -0.03 -0.0002
let half = v(vdd)[0]/2
let out = v(xtrip.out)
meas dc down when out=half fall=1
let hyst_mv = ($up - down)*1e3
print hyst_mv
let noise_over_hyst = $vamp_noise/($up - down)
print noise_over_hyst
.endc
.end
