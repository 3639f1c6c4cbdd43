Isotol detector in power-down: its own supply current with PD high
.param vdd=1.2
.include ../build/xschem/bias.spice
.include ../build/xschem/envdet.spice

* SUPPLY AND BIAS
* PD high parks the bias cell's outputs; the detector has its own supply meter
VDD vdd 0 {vdd}
VMETER vdd vdd_det 0
VPD pd 0 {vdd}
xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias
xload_amp ib_amp ib_amp 0 0 sg13_lv_nmos w=1u l=2u
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=2u
xload_dls ib_dls ib_dls 0 0 sg13_lv_nmos w=1u l=2u
xload_dll ib_dll ib_dll 0 0 sg13_lv_nmos w=1u l=2u
RSOURCE rfin 0 1156
xdut vdd_det 0 pd rfin vdet vrep ib_det envdet
CINN vdet 0 2p
CINP vrep 0 2p

.control
option method=gear reltol=1e-4
* from a transient: the loads' nodes discharge through leakage only
tran 1u 200u
meas tran i_avg avg i(vmeter) from=150u to=200u
let envdet_pd_na = i_avg*1e9
print envdet_pd_na
.endc
.end
