Isotol detector: limiter clamp against 2, 8 and 28 uA of extra detector current
.include ../build/xschem/envdet.spice

* SUPPLY AND BIAS
* run by benches/block.py, which sets ib to the bias cell's reference current at the corner;
* the detector has its own supply meter
VDD vdd 0 {vdd}
VMETER vdd vdd_det 0
VPD pd 0 0
IIB vdd ib_det {ib}

* DETECTOR
* a 2 MHz carrier from the match's output impedance raises the detector current; its amplitude
* holds the 2 uA level from 4 us and the 8 uA level from 18 us, each reached over 1 us, since a
* strong carrier switched on at once stops ngspice at its first step;
* the amplifier's input capacitors load VDET and VREP
VCARRIER carrier 0 dc 0 sin(0 1 2meg 0 0 0)
VLOW low 0 dc 0
VHIGH high 0 dc 0
VFIRST first 0 pwl(0 0 3u 0 4u 1 17u 1 18u 0)
VSECOND second 0 pwl(0 0 17u 0 18u 1)
BRF rf_source 0 v = v(carrier)*(v(low)*v(first) + v(high)*v(second))
RSOURCE rf_source rfin 1156
xdut vdd_det 0 pd rfin vdet vrep ib_det envdet
CINN vdet 0 2p
CINP vrep 0 2p
* the -20 dBm current, drawn from the drain as DC; off during the carrier runs
IDRAIN xdut.d 0 dc 0

.control
option method=gear reltol=1e-4
* SECANT ON LOG AMPLITUDE, BOTH LEVELS IN ONE RUN
* rest averaged over 1-3 us; each level read over 8 whole cycles from 9 us after it is reached, when
* VREP - VDET is within 0.5 mV of its value at 30 us (tt); the extra current grows about as the
* amplitude squared, so the first step takes that slope and later steps the slope of the last two
* runs; six runs at most, each current within 2% of its target, the carrier under 5 V
* first guess: the amplitudes found at tt, scaled as ib to the power 0.75 (found at the three corners)
let targets = vector(2)
let targets[0] = 2e-6
let targets[1] = 8e-6
let scale = (@iib[dc]/100e-9)^0.75
let amps = vector(2)
let amps[0] = 1.18*scale
let amps[1] = 2.41*scale
let last_amps = vector(2)
let last_di = vector(2)
let found_di = vector(2)
let found_dv = vector(2)
let slope = 2
let step = 0
let worst = 1
let converged = 0
let runs = 0
while runs < 6
  let a_low = amps[0]
  let a_high = amps[1]
  alter @vlow[dc] = $&a_low
  alter @vhigh[dc] = $&a_high
  tran 20n 30u
  let diff = v(vrep) - v(vdet)
  meas tran irest avg i(vmeter) from=1u to=3u
  meas tran ilow avg i(vmeter) from=13u to=17u
  meas tran ihigh avg i(vmeter) from=26u to=30u
  meas tran vrest avg diff from=1u to=3u
  meas tran vlow avg diff from=13u to=17u
  meas tran vhigh avg diff from=26u to=30u
  let found_di[0] = ilow - irest
  let found_di[1] = ihigh - irest
  let found_dv[0] = vlow - vrest
  let found_dv[1] = vhigh - vrest
  destroy all
  let runs = runs + 1
  let worst = 0
  let k = 0
  while k < 2
    if found_di[k] < 1e-9
      let found_di[k] = 1e-9
    end
    let miss = abs(ln(found_di[k]/targets[k]))
    if miss > worst
      let worst = miss
    end
    if runs > 1
      let slope = ln(found_di[k]/last_di[k])/ln(amps[k]/last_amps[k])
      if slope < 1
        let slope = 1
      end
      if slope > 4
        let slope = 4
      end
    end
    let last_di[k] = found_di[k]
    let last_amps[k] = amps[k]
    let step = exp(ln(targets[k]/found_di[k])/slope)
    let amps[k] = amps[k]*step
    if amps[k] > 5
      let amps[k] = 5
    end
    let k = k + 1
  end
  if worst < 0.02
    let converged = 1
    break
  end
end
let amplitude_v = last_amps
let extra_ua = found_di*1e6
let diff_mv = found_dv*1e3
print runs amplitude_v extra_ua diff_mv
if converged = 1
  let clamp_2ua_mv = found_dv[0]*1e3
  let clamp_8ua_mv = found_dv[1]*1e3
  print clamp_2ua_mv clamp_8ua_mv
else
  echo "clamp search: no current within 2% of its target after six runs"
end

* THE -20 DBM CURRENT
* the 5.8 GHz run gives 27.8, 25.7 and 23.8 uA of rectified current at -20 dBm at slow_cold, tt
* and fast_hot (rf_current in benches/rf_level.py); 28 uA is drawn from the drain as DC, since
* at 5.8 GHz the rectified current has no ripple on the envelope's time scale, and a 2 MHz carrier
* that strong would pass the 5 V bound above; the rest point gives the detector's own supply current
dc idrain 0 28u 28u
let diff = v(vrep) - v(vdet)
let clamp_28ua_mv = (diff[1] - diff[0])*1e3
let supply_rest_ua = abs(i(vmeter)[0])*1e6
print clamp_28ua_mv supply_rest_ua
.endc
.end
