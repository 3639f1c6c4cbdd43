Isotol detector: limiter clamp against extra detector current, and the small-signal step it leaves
.include ../build/xschem/envdet.spice

* SUPPLY AND BIAS
* run by benches/block.py, which sets ib to the bias cell's reference current at the corner;
* the detector has its own supply meter
VDD vdd 0 {vdd}
VMETER vdd vdd_det 0
VPD pd 0 0
IIB vdd ib_det {ib}

* DETECTOR
* a 2 MHz carrier from the match's output impedance raises the detector current; it rises over
* 1 us from 10 us, since a strong carrier switched on at once stops ngspice at its first step;
* the amplifier's input capacitors load VDET and VREP
VCARRIER carrier 0 dc 0 sin(0 0.1 2meg 0 0 0)
VRAMP ramp 0 pwl(0 0 10u 0 11u 1)
BRF rf_source 0 v = v(carrier)*v(ramp)
RSOURCE rf_source rfin 1156
xdut vdd_det 0 pd rfin vdet vrep ib_det envdet
CINN vdet 0 2p
CINP vrep 0 2p

.control
option method=gear reltol=1e-4
* BISECTION ON LOG AMPLITUDE FOR EACH TARGET CURRENT
* rest averaged over 5-10 us, carrier from 10 us, its level over 30-40 us (20 whole cycles);
* 7 halvings of 2.7 decades of amplitude find each current within about 10%
let targets = vector(4)
let targets[0] = 56e-9
let targets[1] = 223e-9
let targets[2] = 2e-6
let targets[3] = 8e-6
let found_di = vector(4)
let found_dv = vector(4)
let k = 0
while k < 4
  let lo = 0.01
  let hi = 5
  let iter = 0
  while iter < 7
    let mid = sqrt(lo*hi)
    let amp = mid
    alter @vcarrier[sin] = [ 0 $&amp 2meg 0 0 0 ]
    tran 20n 40u
    let diff = v(vrep) - v(vdet)
    meas tran irest avg i(vmeter) from=5u to=10u
    meas tran irf avg i(vmeter) from=30u to=40u
    meas tran vrest avg diff from=5u to=10u
    meas tran vrf avg diff from=30u to=40u
    let di = irf - irest
    let found_di[k] = di
    let found_dv[k] = vrf - vrest
    if di > targets[k]
      let hi = mid
    else
      let lo = mid
    end
    let iter = iter + 1
    destroy all
  end
  let k = k + 1
end
let extra_ua = found_di*1e6
let diff_mv = found_dv*1e3
print extra_ua diff_mv
let clamp_2ua_mv = found_dv[2]*1e3
let clamp_8ua_mv = found_dv[3]*1e3
let step_loss_pct = 100*(1 - (found_dv[1]/found_di[1])/(found_dv[0]/found_di[0]))
print clamp_2ua_mv clamp_8ua_mv step_loss_pct
.endc
.end
