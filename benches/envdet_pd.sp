Isotol detector in power-down: its own supply current with PD high
.include ../build/xschem/envdet.spice

* SUPPLY
* PD high: the bias cell feeds no current, so IB is left to the detector's own pull-down;
* the detector has its own supply meter
VDD vdd 0 {vdd}
VMETER vdd vdd_det 0
VPD pd 0 {vdd}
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
