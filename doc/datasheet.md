# Isotol: 5.8 GHz wake-up receiver macro

Isotol is an always-on wake-up receiver for the on-board unit of an electronic toll collection
terminal, on IHP SG13G2 (sg13_lv devices, rhigh, cap_cmim). It listens for the 14 kHz on-off-keyed
wake-up pattern on a 5.8 GHz carrier and raises WAKE after THR consecutive envelope periods whose
length falls inside a window around 14 kHz. Envelopes from phones and WLAN fall outside the window
and do not wake the host. The macro runs from one 1.08-1.32 V supply between -20 and 85 C, takes a
256 kHz clock from the host, and draws under the specification's 12 uA while listening.

A subthreshold square-law detector and a matched replica turn the carrier into a differential
envelope, so supply and temperature cancel between them. A capacitive-feedback amplifier (gain 5)
and a comparator with hysteresis against its own low-passed input make the envelope a logic signal
(COMP). The window is made by two delay cells whose ramps on cap_cmim end at a threshold set by the
reference current through a matched rhigh, so each window edge is a fixed multiple of R*C and does
not depend on mobility or supply. A production trim through the TRIM pin removes the process spread
of R*C once. The logic times each envelope period against the two delays and counts consecutive
periods that end between them.

## Block diagram

```
   board                     analog core                                      logic (CLK)
 50 ohm - L-match -RFIN-> envdet -VDET/VREP-> bbamp -VAMP-> comp ---COMP---> edge capture,
          (Q = 10)        detector+replica    x5, AC        hysteresis       period check,
                                                                             counter >= THR ---> WAKE
 bias -IB-> every block                       delay_s ------FIRE_S------>   SETTLE, trim mode
      -BIAS_OK-> logic reset                  delay_l ------FIRE_L------>
                                                 ^---- DLY_RST, WTRIM[4:0] ----+
 PD -> every block and the logic (asynchronous)
```

| block | function |
|---|---|
| bias | weak-inversion beta multiplier with rhigh, designed for 100 nA at tt, start-up that senses continuously, BIAS_OK that falls in a brown-out |
| envdet | common-source NMOS detector in subthreshold with a matched replica, two poles, a limiter |
| bbamp | two-stage Miller amplifier with capacitive feedback (Cin/Cf = 5) and a high-ohmic DC path across Cf |
| comp | continuous-time comparator, hysteresis by positive feedback, its reference VAMP low-passed (about 200 us) |
| delay_s, delay_l | ramp on cap_cmim from IREF/10 against IREF through rhigh; 5-bit trim of the threshold resistor |
| logic | synchronisers, polarity latch, window decision, consecutive-period counter, SETTLE, trim mode; 22 flip-flops of sg13g2_stdcell |

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.08-1.32 V, analog core and logic |
| VSS | supply | ground |
| RFIN | input | RF from the board's L-match (series 14 nH with Q = 10, 33 fF shunt at RFIN); AC-coupled on chip |
| CLK | input | 256 kHz from the host, edges at most 50 ns; needed to settle and to count |
| PD | input | high: power-down, every current off, logic reset, WAKE low (asynchronous) |
| THR0-THR3 | input | consecutive in-window periods that raise WAKE, 1 to 15; 0 disables WAKE |
| TRIM | input | high: trim mode, WAKE shows the long delay cell's output FIRE_L |
| WTRIM0-WTRIM4 | input | window trim code, 0 to 31, static; found once in production |
| WAKE | output | high from the THR-th consecutive in-window period until PD rises; 2 pF load in the benches |

THR, TRIM and WTRIM are static. The benches strap them to a rail, and PD and CLK are driven through
1 kOhm with their levels 10 mV inside the rails.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock frequency | | 256 | | kHz |
| clock edge (10-90%) | | | 50 | ns |
| carrier frequency | | 5.8 | | GHz |
| wake-up pattern: on-off keying, 50% duty | 13 | 14 | 15 | kHz |
| input power at the 50 ohm source, THR = 3 | -40 | | | dBm |

The simulated corners are tt (1.2 V, 27 C, typical devices and passives), slow_cold (ss devices,
wcs passives, 1.08 V, -20 C) and fast_hot (ff devices, bcs passives, 1.32 V, 85 C).

## Electrical characteristics

Min and max are taken over the three corners (and over the mismatch samples where a bench has them),
typ is the tt figure. Two figures for one corner (the window edges) are the band of the clock's
sampling: a period's two ends are each seen up to one clock late. Every figure comes from the
schematics unless its source names an extracted layout. The chain benches (settle, wake, window)
run the analog blocks on transistors and the logic as its synthesised gate netlist co-simulated in
Icarus, with kit cells on transistors at its boundary; the listening-current (iq) and power-down
(pd) benches run the logic on transistors. The RF level at 5.8 GHz is reached in each chain run by a
2 MHz carrier calibrated on a 5.8 GHz run of the match and the detector (non-quasi-static device
model) at the same corner: its settled drain step equals that of the 5.8 GHz current drawn at the
drain as DC, and at -20 dBm, where the clamp conducts, its rectified current over the first period
equals the 5.8 GHz current. Noise is an estimate from
.noise, injected as a seeded source, because ngspice's devices are silent in a transient.

<!-- BEGIN CHARACTERISTICS: generated by doc/plots.py, do not edit -->
| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| Listening current, logic included | 1.2 V, 27 C, no RF, clock running | | not in these runs | | uA | |
| Listening current, analog core | corner supply and temperature | 8.07 | 8.07 | 8.07 | uA | extracted bbamp and envdet, the rest schematic, logic co-simulated, its current excluded; tt only; run A |
| Power-down current | PD high, clock running, stopped high or low | 6.83 | 10.5 | 132 | nA | extracted bbamp and envdet, the rest schematic, logic on transistors; run B |
| Reference current | after a supply ramp | 56.3 | 100 | 193 | nA | extracted bbamp and envdet, the rest schematic; run B |
| BIAS_OK delay | from PD release | 2 | 3.5 | 7.5 | us | extracted bbamp and envdet, the rest schematic; run B |
| Settle time | from PD release, no RF | 133.6 | 137.5 | 141.4 | us | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| End of SETTLE | from PD release | 133.6 | 137.5 | 141.4 | us | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Wake time | -40 dBm, 14 kHz, THR = 3 | 3.19 | 3.19 | 3.25 | periods | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Wake time | -46 dBm, 14 kHz, THR = 3; one noise draw: not met at tt, where WAKE comes later than four periods without the injected noise and in most draws | 3.25 | 3.25 | 3.25 | periods | extracted bbamp and envdet, the rest schematic, logic co-simulated; tt only; run B |
| Rectified detector current | -40 dBm at 5.8 GHz | 211 | 230 | 244 | nA | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Window low edge | sampling band of the clock | 7.7 | 8.58-9.19 | 10.2 | kHz | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Window high edge | sampling band of the clock | 18 | 19.8-23.4 | 25.7 | kHz | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Short ramp | at the trim code | 31 | 35 | 39.8 | us | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Long ramp | at the trim code | 89.95 | 101 | 114.2 | us | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Trim code (WTRIM) | trimmed at 1.2 V, 27 C | 2 | 11 | 28 |  | extracted bbamp and envdet, the rest schematic, logic co-simulated; run B |
| Amplifier gain | 14 kHz, in circuit | 14 | 14.1 (median) | 14.3 | dB | extracted bbamp and envdet, the rest schematic; run B |
| Amplifier high-pass corner | biased from the reference | 0.601 | 1.06 (median) | 2.12 | kHz | extracted bbamp and envdet, the rest schematic; run B |
| Amplifier phase margin | listening and SETTLE, the smaller | 84.6 | 88.5 (median) | 90.5 | deg | extracted bbamp and envdet, the rest schematic; run B |
| Comparator hysteresis | nominal devices | 21.8 | 21.8 | 24.6 | mV | extracted bbamp and envdet, the rest schematic; tt, fast_hot only; run B |
| Comparator offset sigma over hysteresis | 30 mismatch samples, no trim | 0.049 | 0.053 | 0.064 |  | schematic; run B |
| Noise at VAMP over hysteresis | 0.5-60 kHz, from .noise (estimate) | 0.042 | 0.045 | 0.045 |  | extracted bbamp and envdet, the rest schematic; tt, fast_hot only; run B |
| COMP edge into the logic | 10-90% | 0.1 | 0.14 | 0.24 | ns | extracted bbamp and envdet, the rest schematic; run B |

Run A: datasheet sweep of commit 1f4899d, build/signoff/datasheet-listen, files of 2026-12-21.
Run B: sign-off run of commit a3aa760 (clean clone, stopped after its spec check), build/signoff/run-a3aa760, files of 2026-12-21.
Run C: datasheet sweep of commit 1f4899d, build/signoff/datasheet-wake, files of 2026-12-21.
Run D: datasheet sweep of commit 1f4899d, build/signoff/datasheet-listen-supply, files of 2026-12-21.
Run E: datasheet sweep of commit 1f4899d, build/signoff/datasheet-listen-temperature, files of 2026-12-21.

Wake time against input power: run B (tt pin_dbm=-46, tt pin_dbm=-40); run C (tt pin_dbm=-50, tt pin_dbm=-48, tt pin_dbm=-44).
Window: run B (tt, slow_cold, fast_hot).
Listening current: run A (tt); run D (tt vdd=1.08, tt vdd=1.32); run E (tt temp=-20, tt temp=85).
1 rows have no figure in these runs; a sign-off run has them.
<!-- END CHARACTERISTICS -->

The wake times and the rectified current above come from run B, whose 2 MHz carrier was matched
over its first period: 1.0 dB larger at -40 dBm and 2.7 dB larger at -46 dBm at tt than the
settled-step match that the chain benches use now. With the settled-step match (signoff sim wake on
commit 3862896, extracted bbamp and envdet, the rest schematic, logic co-simulated) WAKE comes at
3.194, 3.248 and 3.194 periods at -40 dBm at tt, slow_cold and fast_hot, and at 3.248 at -46 dBm at
tt in its one noise draw; without the noise and in most other draws WAKE comes later than four
periods at -46 dBm, so that stretch row is not met. The listening current of the macro with its logic on transistors is 8.252 uA at tt (signoff sim
iq on commit da9e386).

## Typical curves

![Wake time against input power](sensitivity.png)

**Wake time against input power** at tt, THR = 3, from the pattern's start to WAKE in pattern
periods. Each point is one chain run on transistors (schematic, logic co-simulated) driven by the
2 MHz carrier, with the detector's estimated noise injected from a fixed seed, so a point is one
draw and not an average. The points come from the datasheet sweep of commit 1f4899d, whose carrier
was matched over its first period: 1.0 dB larger at -40 dBm and 2.7 dB larger at -46 dBm at tt than
the settled match of the chain benches now (the wake runs of commit 3862896
give 3.194 periods at -40 dBm and 3.248 at -46 dBm at tt). A
triangle marks a run in which WAKE had not risen when the record ended, 4.25 periods after the
pattern's start: the true wake time is longer, or there is none. As the level falls the wake time
rises only slowly, because COMP's edges come later on a smaller envelope, until a period is missed.
Near -46 dBm the first falling COMP edge lies within the noise of the comparator's trip point, so one
draw there can wake two periods earlier or later than another; at tt -46 dBm is not met in most
draws.
No point comes from the model.

![Accepted band of envelope frequencies at each corner](window.png)

**Window.** Each bar is the band of envelope frequencies that the filter accepts at a corner, after
the trim at 1.2 V and 27 C; the lighter ends are the clock's sampling band, inside which a period is
accepted or not depending on the clock phase. The shading shows the specification: accept 13-15 kHz,
reject at or below 6 kHz and at or above 32 kHz. The markers are one probe period each at 6, 13, 15 and
32 kHz in the same run (delay cells and reference on transistors, the logic co-simulated, COMP driven
by the bench). In the runs named with the table, both edges lie inside their limits at every corner. The window is
not centred on 14 kHz by design: the long edge is trimmed to the geometric middle of its limits (113 us,
8.85 kHz), and the short edge follows at the fixed ratio of the two capacitors.

![Listening current against supply and temperature](listen_current.png)

**Listening current** at tt with no RF and the clock running, averaged over ten clocks from 170 us
after PD's release.
The curves are the analog core's current with the logic co-simulated: they contain every analog
block and the kit cells at the logic's boundary, but not the logic's own gates, whose current no
supply sees in co-simulation. They are measurements of the core, not of the macro. The square is the
whole macro with the logic on transistors (iq bench), which costs about 37 CPU-minutes a point and
is measured at 1.2 V and 27 C only; where it is missing, the runs named with the table did not
include it. The
specification's 12 uA holds at 1.2 V, 27 C and tt; the current follows the reference, which rises
with temperature.

## Power-down and wake timing

PD high stops every current of the analog core, resets the logic and holds WAKE low, at once and
without the clock. The clock enters the logic through a NOR gate with PD, so a running clock moves no
gate inside in power-down. After PD falls, the reference starts and BIAS_OK rises. The reset is
released on the second clock after that, and the logic then holds SETTLE for 32 clocks (125 us):
the amplifier's feedback capacitors are reset to VREF, the comparator's reference is precharged, COMP
is parked low and the ramps are held. The chain is settled and quiet when SETTLE ends. A fall of
BIAS_OK in a supply dip resets the logic in the same way and reruns SETTLE.

| event | time | set by |
|---|---|---|
| PD high to every current off, WAKE low | immediate | asynchronous reset |
| PD low to BIAS_OK high | a few us | the reference's start-up (table: BIAS_OK delay) |
| BIAS_OK high to reset release | 2 clocks (7.8 us) | reset synchroniser |
| reset release to the end of SETTLE | 32 clocks (125 us) | logic |
| PD low to a settled, quiet chain | at most 300 us (specification) | table: settle time |
| pattern start to WAKE high, THR = 3 | 3 to 3.5 periods plus latency | table: wake time |
| WAKE high to WAKE low | until PD rises | logic |

The first COMP edge after silence latches the envelope's polarity and restarts both ramps. Each
later edge of that polarity ends a period. The period counts when the short ramp has fired and the
long one has not; any other period clears the count, and a silence longer than the long ramp
returns the logic to wait for a first edge. WAKE therefore rises THR to THR + 0.5 periods after the
pattern starts (THR + 0.5 when the first transition is a falling one), plus the chain's delay and
about three clocks of synchronisation. A pattern that starts before SETTLE ends
loses its first edges and wakes correspondingly later. WAKE stays high until PD rises, and a new
wake-up needs a PD pulse and the settle time.

## Window trim through the TRIM pin

The window's long edge is trimmed once, in production, at 1.2 V and 27 C. Both delay cells share
the code, so the short edge follows at the fixed ratio of their capacitors.

1. Release PD with TRIM high. In trim mode the ramps free-run: each synchronised FIRE_L restarts
   both for one clock, and WAKE shows FIRE_L directly (a kit multiplexer, not a clocked path).
2. With WTRIM = 0, measure WAKE's low time over several pulses. It is the long ramp plus one clock
   (3.91 us). Repeat with WTRIM = 31.
3. The long ramp grows linearly with the code. With t0 and t31 the two low times less one clock,
   take the code whose long ramp is 101.3 us, the 113 us target of the long edge (the geometric
   middle of 1/13 kHz and 1/6 kHz) less three clocks of latency:
   code = round(31 (101.3 us - t0) / (t31 - t0)), held to 0-31.
4. Write the code to WTRIM0-WTRIM4 and take TRIM low.

In run C the long ramp at tt spans 68.8 us at code 0 to 159.6 us at code 31, x0.68 to x1.58 of
its value at the nominal code 11, in steps of 2.9 us (2.9%). The benches find the code the same way
on the reference and delay cells alone, restarting the ramps themselves, and the table gives the
codes found at the three corners. A code at either end is flagged, because the delay may then lie
outside the trim range.

## Layout

![envdet layout](envdet_layout.png)

![bbamp layout](bbamp_layout.png)

The detector and the amplifier are drawn by a KLayout Python script. In the detector the signal and
replica devices alternate A B B A between dummies, and their loads are interleaved the same way. In
the amplifier the input pair's halves alternate A B B A and the feedback capacitors sit in a
common-centroid array inside a ring of dummies. Each has a sign-off configuration of its own (DRC,
LVS and a row on the extracted block), and the chain benches simulate their extracted netlists. The bias, comparator and delay cells are not drawn
yet; the logic is placed and routed by OpenROAD.

## Not yet measured or not met

- The table comes from the sign-off run of commit a3aa760 (clean clone, stopped after its spec
  check) and the datasheet sweeps of commit 1f4899d, with the detector and the amplifier extracted.
  The amplifier's DC-feedback replicas were shortened after that run: its high-pass corner is now
  0.59-1.78 kHz over the corners (signoff sim amp, commit 6de6384), not the 0.60-2.12 kHz of the
  table, which holds that run's mismatch samples too.
- The listening current with the logic on transistors is not measured: the routed logic on
  transistors stops at a clock edge in ngspice. The curves give the analog core with the logic
  co-simulated (8.08 uA at 1.2 V, 27 C, tt); the logic and its switch add about 0.2 uA.
- Wake time against input power is simulated at tt only, at -40 to -50 dBm.
- The quiet rows are judged by the reject bench (README, Results): no wake at 6 and 32 kHz at -40
  and -20 dBm at tt, and for 242 and 270 kHz aliases; at slow_cold the -20 dBm runs stop in the
  simulator, and at fast_hot COMP takes one edge in the 250 us after a 32 kHz -20 dBm interferer.
  The logic's own testbench rejects 6, 25, 32, 242 and 270 kHz, and the 10 s model record of random
  envelopes at -20 dBm (`make record`, 2026-12-21, model with parameters from the schematic) had no
  false wake.
- The listening benches drive CLK with 2 ns edges. Slower edges, up to the 50 ns of the power-down
  bench, are not simulated with the logic running (the co-simulation stops with 50 ns edges).
- Absolute maximum ratings and ESD are not characterised.

## Regenerating the curves and the table

`make datasheet RUN=FOLDER` redraws the three curves and rewrites the characteristics table from the
run in FOLDER (a signoff output folder, or its spec/values.csv), with the datasheet's own sweeps
filling what that run lacks. `make -j 2 datasheet-runs` makes the sweeps (about 65 thread-minutes).
