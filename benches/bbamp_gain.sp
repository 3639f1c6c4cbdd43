Isotol baseband amplifier alone: gain from the detector outputs to VAMP at the pattern frequency
.include ../build/xschem/bbamp.spice

* SUPPLY AND BIAS
* run by benches/block.py, which sets ib to the bias cell's reference current at the corner
VDD vdd 0 {vdd}
VPD pd 0 0
VSET settle 0 0
IIB vdd ib_amp {ib}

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
