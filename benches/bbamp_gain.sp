Isotol baseband amplifier alone: gain from the detector outputs to VAMP at the pattern frequency
.param vdd=1.2
.include ../build/xschem/bias.spice
.include ../build/xschem/bbamp.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VPD pd 0 0
VSET settle 0 0
xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias
xload_det ib_det ib_det 0 0 sg13_lv_nmos w=1u l=2u
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=2u
xload_dls ib_dls ib_dls 0 0 sg13_lv_nmos w=1u l=2u
xload_dll ib_dll ib_dll 0 0 sg13_lv_nmos w=1u l=2u

* DETECTOR OUTPUTS
* 200 kOhm of rhigh and 1 pF on each side, 0.4 V below VDD; the envelope is a current out of VDET
VDB vb 0 {vdd-0.4}
XRD vb vdet 0 rhigh w=0.5e-6 l=61.8e-6 m=1 b=0
XRR vb vrep 0 rhigh w=0.5e-6 l=61.8e-6 m=1 b=0
CDET vdet 0 1p
CREP vrep 0 1p
IENV vdet 0 dc 0 ac 1

* AMPLIFIER, LOADED BY THE COMPARATOR'S INPUT AND ITS WIRE
xdut vdd 0 pd settle vdet vrep vamp vref ib_amp bbamp
CLOAD vamp 0 50f

.control
op
ac dec 20 100 1meg
let h = db(v(vamp)/(v(vdet)-v(vrep)))
meas ac gain_db find h at=14e3
print gain_db
.endc
.end
