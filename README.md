# Isotol

Isotol is an always-on 5.8 GHz wake-up receiver macro for the battery-powered on-board unit of an
electronic toll collection terminal, on IHP SG13G2 (sg13_lv devices, rhigh, cap_cmim), 1.08-1.32 V and
-20 to 85 C. It detects the 14 kHz on-off-keyed wake-up pattern at -40 dBm and raises WAKE after THR
consecutive envelope periods that fall inside a 13-15 kHz window. The window is made by two delay
cells whose ramps end at a threshold set by the reference current through a matched rhigh, so each
window edge is a fixed multiple of R*C, independent of mobility and supply.

```
 50 ohm - L-match -RFIN- envdet --VDET/VREP-- bbamp --VAMP-- comp --COMP--+
          (board)        (detector+replica)   (x5)           (hysteresis) |
                                                                          v
 bias --IB--> every block                   delay_s --FIRE_S--> isotol_logic --> WAKE
      --BIAS_OK------------------------->   delay_l --FIRE_L--> (CLK, PD, THR, TRIM)
                                               ^------- DLY_RST, WTRIM ----+
```

| block | file | what it is |
|---|---|---|
| bias | xschem/bias.sch | weak-inversion beta multiplier, 100 nA at tt, continuous start-up, BIAS_OK with brown-out detection |
| envdet | xschem/envdet.sch, layout/draw.py | subthreshold common-source square-law detector with a matched replica, two poles, a PMOS clamp from VDDS that a 12:1 clamp amplifier pulls down, a PD switch on its loads; drawn |
| bbamp | xschem/bbamp.sch, layout/draw.py | capacitive-feedback two-stage Miller amplifier, gain 5, fast settle; drawn |
| comp | xschem/comp.sch | continuous-time comparator with hysteresis against VAMP low-passed (200 us), four-stage output buffer |
| delay_cell | xschem/delay_cell.sch | ramp on cap_cmim from IREF/10 against IREF through rhigh, 5-bit trim of the threshold |
| logic_power | xschem/logic_power.sch | the logic's supply switch, WAKE held low and SETTLE, DLY_RST high in power-down |
| isotol_logic | rtl/isotol_logic.sv, flow/ | synchronisers, polarity latch, window decision, consecutive counter, SETTLE, trim mode; through OpenROAD |
| isotol_core, isotol | spice/ | the levels above, in SPICE |
| model | model/isotol_model.sv | real-number model of the chain around the same RTL (doc/model.md) |

The datasheet is doc/datasheet.md. All six leaf schematics were redrawn with wires from
their earlier grid schematics by the placement scripts in xschem/draw/: the comparator, the logic's
switch and the delay cell reading the grid versions extracted from the history into build/gen/,
bias, envdet and bbamp reading the sizes from their own schematic. The netlists stayed the same
device for device, and envdet and bbamp pass LVS against them. The schematics are the sources and
are edited in xschem.

## Results

Figures of this release (2026-12-22). The detector and the amplifier are simulated from their
extracted layouts, the rest from schematics; the chain rows have the logic
co-simulated (d_cosim), the power-down, power-on and listening-current rows the routed logic on transistors. Some rows
come from the sign-off run (`bash .ci/run`, clean clone, empty HOME) of commit a3aa760, stopped
by hand after its spec check (run A). Rows whose blocks or benches changed after it were rerun
with `signoff sim` on later commits, named in the last column: the noise row at slow_cold on
commit 6de6384 (shorter gate replicas of the DC feedback), the power-on deck on 5c3983a, the wake runs on
3862896 (carrier matched on the settled drain step), the listening current (`signoff sim
signoff/isotol.toml iq --corner tt`, the core from schematics and extractions with the logic
co-simulated, the routed logic on transistors in a second run) on da9e386; after the detector's
PMOS clamp (review R4-1), the reject runs on d3764a0 (the detector quasi-static in them) and the
settle and window runs on c2b3ced. After the amplifier's substrate ties (layout only), the
reject rows quiet, quiet_two_edges, quiet_after, vamp_headroom and quasi_static_match come from
the clean-clone CI of 05e9de5 (`bash .ci/run`, empty HOME, idle
machine), and the amplifier and model rows from `signoff sim` on 44dd552, whose benches start the
amplifier's high-ohmic nodes at VREF's level (.nodeset): on 05e9de5 their operating points at
slow_cold fell back to ngspice's transient one, which failed amp_recovery and left the planted
fault feedback_cap_doubled unjudged (SIGNOFF FAIL). The wake runs of 3862896 predate the PMOS clamp, which
leaves the detector's step at the -40 dBm current as it was (30.9, 46.5 and 18.8 mV at 0.2 uA at
tt, slow_cold and fast_hot, extracted); `signoff sim wake` on the clamp's commit 0edf53b gave
3.194 periods at tt and 3.248 at slow_cold, as before. The power-down rows predate the clamp too
(the detector alone: 0.015, 0.0001 and 1.30 nA in power-down after it, signoff sim of
signoff/envdet.toml pd). envdet and bbamp alone come from `signoff run` on their own
configurations (SIGNOFF PASS: zero DRC errors, LVS match). Rows not met, and parts not built, are
on signoff/pending with their reasons. The datasheet (doc/datasheet.md) gives min, typical and
max over the corners and the curves; it predates these runs (signoff/pending, datasheet_sweeps).

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| listen_current (uA) | <= 12 | 8.252 (core 8.075 with the logic co-simulated, routed logic and its switch on transistors 0.177) | - | - | iq, da9e386 |
| powerdown_current (nA) | <= 300 | 10.5 | 6.83 | 132.4 | pd, run A |
| settle_time (us) | <= 300 | 137.5 | 141.4 | 133.6 | settle, c2b3ced |
| settle_amp (us, project) | <= 120 | 67.8 | 89.4 | 31.5 | settle, c2b3ced |
| settle_quiet_comp (COMP high at 300 us) | 0 | 0 | 0 | 0 | settle, c2b3ced |
| wake_time (periods) | <= 4 | 3.194 | 3.248 | 3.194 | wake, 3862896 |
| drive_match (dB, project) | -0.5 to 0.5 | 0.010 | 0.004 | -0.003 | wake, 3862896 |
| function_typical (periods) | <= 4 | 3.194 | - | - | wake, 3862896 |
| sensitivity_46dbm, stretch (periods) | <= 4 | not met at tt: the first falling COMP edge lies within the noise of the comparator's trip point, so WAKE comes later than four periods without the injected noise and in most noise draws; 3.248 in the wake run's one draw (pending) | - | - | wake, 3862896 |
| window_low_edge (kHz) | 6 to 13 | 8.59-9.21 | 7.70-8.22 | 9.47-10.23 | window, c2b3ced |
| window_high_edge (kHz) | 15 to 32 | 19.76-23.37 | 18.05-21.02 | 21.43-25.74 | window, c2b3ced |
| window_probes (misses) | 0 | 0 | 0 | 0 | window, c2b3ced |
| quiet_typical (wakes, 6 and 32 kHz, -40 and -20 dBm) | 0 | 0 | - | - | reject, d3764a0 |
| quiet (wakes, -20 dBm) | 0 | 0 | 0 | 0 | reject, CI of 05e9de5 |
| quiet_two_edges (COMP edges a period, -20 dBm) | >= 2 | 2 | 2 | 2 | reject, CI of 05e9de5 |
| quiet_after (COMP edges in 250 us after, -20 dBm) | 0 | 0 | 0 | **1 at 32 kHz** (pending) | reject, CI of 05e9de5 |
| vamp_headroom (V, supply less VAMP's peak, -20 dBm, project) | >= 0.1 | 0.234-0.236 | **0.013 at 32 kHz, -0.011 at 6 kHz** (pending) | 0.617-0.657 | reject records, CI of 05e9de5 |
| quasi_static_match (dB, project) | -0.2 to 0.2 | 0.087 (-20 dBm), 0.139 (-40 dBm) | 0.109 | 0.073 | reject, CI of 05e9de5 |
| quiet_alias (wakes, 242 and 270 kHz, -20 dBm) | 0 | 0 | - | - | reject, 078925b |
| comp_hysteresis (sigma of offset / hysteresis, 30 samples) | <= 0.2 | 0.053 | 0.064 | 0.049 | comp, run A |
| comp_edge (ns, project) | <= 2.5 | 0.136 | 0.242 | 0.105 | comp_edge, run A |
| amp_stability (deg, smaller state) | >= 45 | 88.4 | 87.5 | 85.3 | amp, 44dd552 |
| amp_highpass (kHz, project) | <= 2 | 0.946 | 0.585 | 1.778 | amp, 44dd552 |
| amp_recovery (us, project) | <= 5 | 2.38 | 4.79 | 0.95 | amp, 44dd552 |
| noise_over_hyst (project, from .noise) | <= 0.1 | 0.045 | 0.046 | 0.042 | noise, run A (slow_cold: 6de6384) |
| bias_startup (ratio) | >= 0.95 | 1.000 | 1.000 | 1.000 | startup, run A |
| bias_ok_dip, bias_ok_clean at -20 and 85 C (project) | 1 | 1 | 1 | **0 at -20 C** (pending) | startup, run A |
| delay_reset, delay_powerdown (project) | 1 | 1 | 1 | 1 | delay, run A |
| poweron_wake (WAKE after the supply is valid, project) | 0 | 0 (WAKE cleared 94 ns after the preset's release) | - | - | poweron, 5c3983a |
| model_agreement (dB) | <= 1.5 | 0.162 | 0.056 | 0.082 | model, 44dd552 |
| model_amp_gain (dB, project) | 12.5 to 15.5 | 14.08 | 13.99 | 14.21 | model, 44dd552 |
| model_silent_comp (edges in 1 s, project) | 0 | 0 | 0 | 0 | model, 44dd552 |
| model_load (mV, project, load law against the 0-40 uA sweep) | <= 5 | 0.41 | 0.63 | 0.83 | model, 44dd552 |
| no_false_wake_record, stretch (wakes in 10 s) | 0 | 0 (make record, model; pending) | - | - | record |
| logic_bench (failures) | 0 | 0 (RTL, synthesised, routed; and around the model) | - | - | logic (Icarus), run A |
| logic_slack (ns) | >= 0 | 0.118 (hold at the fast corner; setup 997.8 at the slow) | - | - | flow, run A |
| logic_routing (violations) | 0 | 0 | - | - | flow, run A |
| clamp_overload (mV, signoff/envdet.toml, 8 uA over the 2 MHz carrier) | <= 150 | 49.2 | 49.7 | 8.3 | envdet clamp (extracted), signoff run of 0edf53b |
| clamp_20dbm (mV, signoff/envdet.toml, 28 uA drawn as DC, project) | <= 115 | 86.8 | 73.4 | 105.2 | envdet clamp (extracted), signoff run of 0edf53b |
| amp_gain (dB, signoff/bbamp.toml) | 13.5 to 14.5 | 14.08 | 13.99 | 14.21 | bbamp gain (extracted), signoff run of 5cc249a |

Settle and wake with the logic on transistors (`make chain-transistors`, commit 9462fbd, before the
layouts were in the chain): settle 137.5 us at tt (2422 s of one thread); the wake run did not end
within its 85-minute cap on a machine running seven other simulations. At slow_cold the wake run
with the routed logic on transistors stopped at 26.4 us with "timestep too small" at node PD
(commit eb82d90): signoff/pending, chain_transistors.

## Use

Two commands do all the set-up. The main job builds everything from source (xschem netlists, Yosys
synthesis and the OpenROAD flow of the logic, the KLayout drawings of the detector and the amplifier
and their extraction) and runs the whole chain at typical, printing the wake time in pattern periods
(about 8 minutes on one thread):

    make chain

The tests (pytest for the project's measurement code and the plot generator, and the logic's
self-checking Icarus benches on the RTL, the synthesised and the routed netlists, by hand-made
edges and around the real-number model) run with:

    make test

`make test` installs pytest and matplotlib into a virtual environment under build/ (from
requirements.txt; the benches need only numpy). The project needs the sign-off command `signoff`,
with ngspice, xschem, Yosys, Icarus Verilog, KLayout, Magic, netgen, OpenROAD-flow-scripts and
Python 3. Only a run whose last line is SIGNOFF PASS is signed off: `make signoff` runs
`signoff run signoff/isotol.toml`, and CI runs every configuration in signoff/ (the macro's rows,
and envdet and bbamp on their own). Rows not met yet, and parts not built yet, are listed in
signoff/pending, which CI prints.

Other targets: `make chain-transistors` reruns the settle and wake rows at tt with the logic on
transistors (about 40 and 80 minutes of one thread); `make record` runs the 10 s model record;
`make flow` runs the logic through OpenROAD; `make layout` and `make layout-plots` draw the
detector and the amplifier and their pictures; `make datasheet RUN=build/signoff/isotol` redraws
the datasheet's curves and table from a sign-off run.

## How the chain is simulated

The chain benches (settle, wake, window, reject) run the analog blocks on transistors and the
logic as its synthesised gate netlist in ngspice's d_cosim (Icarus), with kit cells on transistors
at its boundary: a buffer on each input that an analog block or the host drives, a buffer on each
output that drives an analog block, and the logic's power switch. They power the macro up from zero
with PD high and release PD at 10 us. They run with ngspice's truncation-error tolerance at 14
(xtrtol, twice its default), which halves the points of a -20 dBm run with every COMP edge within
0.2 us of a run at the default. With the standard cells in the matrix a chain run costs 8 to 15
times the CPU and ngspice's Newton solution turns to NaN at clock edges (doc/failures.md,
Simulation). The power-down bench keeps the routed logic on transistors. The listening-current
bench (iq) takes two runs of the same 222 us: the macro with its logic co-simulated, then the
routed logic alone on transistors behind its switch, driven by the clock and by the BIAS_OK, COMP,
FIRE_S and FIRE_L that the first run recorded. In that second run the clock is the host's 2 ns-edge
clock written as a PWL with a point every 0.1 ns along each edge, and a recorded segment that moves
more than 20 mV is cut into 20 mV pieces: the same waveforms, with the step bounded while an input
moves. Without them ngspice stepped into a switching event, Newton ran away to a NaN (the kit's PSP
has no voltage limiting) and every retry started from it (doc/failures.md, Simulation). The specification words the settle and wake rows with the rest of the macro on
transistors; `make chain-transistors` runs them so at tt (figures below).

The detector and the amplifier are drawn (layout/draw.py, the kit's PCells). The drawing script
stops on a wire closer to another net's than the metal spacing, and on any part of N+Activ outside
the NWell farther than 20 um from a substrate tie: the kit's latch-up rule LU.b (SG13G2 design
rules, section 7.2) taken part by part, where the kit's deck that signoff runs flags only a device
that no tie's reach touches at all. The chain
simulates their extracted netlists (capacitance only): the detector's is Magic's with its
parallel fingers merged (layout/merge.py, 13 transistors for 67 fingers), the amplifier's is
signoff's own, so that a slip planted in its drawing reaches the chain (`signoff extract` refuses
a drawing that differs from its schematic). The rest (bias,
comparator, delay cells, the logic's switch) is simulated from its schematic with estimated wire
loads. The RF level is a 2 MHz carrier, calibrated at each corner on a 5.8 GHz run of the match and the
detector (drain held by its capacitor). Where the detector's load is linear at that run's current
(the wake-up pattern), the carrier's settled drain step equals the step of the 5.8 GHz current drawn
at the drain as DC: a staircase of six carrier levels is interpolated and the chosen level checked
by one more run (drive_error_db, row drive_match). Where the clamp conducts (the -20 dBm
interferers), the rectified current over the carrier's first period is matched instead, because the
clamp takes current, not a step. At -20 dBm the carrier is 3.6 V at RFIN: overload is simulated
through that substitute. The reject runs simulate the detector's RF transistors quasi-static
(rfmode=0), which at 2 MHz moves its first-period rectified current by 0.07-0.14 dB (row
quasi_static_match) and lets the -20 dBm runs end (doc/failures.md, Simulation).

## Simulation time

CPU time of one thread by bench, from the runs named under Results, each beside six to fifteen
other simulations on 8 cores (so these are upper bounds). The chain figures are ngspice's own
(chain_cpu_s); a chain bench also spends about 2.5 minutes on its trim search, RF calibration
and noise run, and a run at -40 or -46 dBm about one minute more on the settled-step staircase
and its check (signoff sim wake at slow_cold, commit 3862896; about 12 such runs in a sign-off,
counting the model bench's).

| bench | runs in a sign-off | CPU each | what sets it |
|---|---|---|---|
| settle | 3 | about 7 min (268-287 s of chain at xtrtol 7, run A) | 350 us record |
| wake | 4 | about 7 min (263 s of chain at tt, xtrtol 14) | record to WAKE, 4.25 periods at most |
| window | 3 | about 7 min | one record of four probes |
| reject | 10 | about 11-15 min at -20 dBm (526-727 s of chain), about 10 min at -40 dBm (386-431 s), 17-18 min for the 242 and 270 kHz envelopes (849 and 934 s), detector quasi-static (clean-clone CI of 05e9de5; on a machine loaded with other simulations d3764a0 and 078925b took 963-1069, 611-665 and 1283-1312 s) | 830 us interferer and 250 us after it, -20 dBm overload |
| model | 3 | 6.2-6.6 min | block runs, a transistor run, Icarus |
| iq | 1 | about 16 min (967 s at tt, da9e386): about 1 min of core run, the rest the logic run | routed logic on transistors, 222 us |
| pd | 3 | about 8 min | three macros with the logic on transistors, 70 us |
| poweron | 1 | about 15 min | bias and logic on transistors, 40 us |
| comp | 90 | about 10 s | mismatch samples |
| amp | 33 | about 15 s | nominal and mismatch samples |
| noise, startup, delay, comp_edge | 3, 6, 3, 3 | 1-6 min | |
| flow | 1 | about 2 min | OpenROAD, two threads |
| faults | 3 | model bench and amp bench at every corner, logic bench | |

The whole sign-off run is over the 250 thread-minutes of its budget (signoff/pending,
simulation_time): the clean-clone CI of commit c4c1bc8 (`bash .ci/run`, empty HOME, no other
simulations on the machine, every run ending) measured 302 thread-minutes of CPU (user and system)
for the whole of .ci/run, build, the three sign-offs and the tests together; that of 05e9de5 276.
The ten reject runs are about 135 of them (their chain time in the CI of 05e9de5 and about
2.5 minutes of calibration each). The truncation-error tolerance of 14 cut a -20 dBm
reject run's CPU time by about a third. The clean-clone sign-off run of commit 101b2ed measured 190
thread-minutes of user CPU, but four of its -20 dBm reject runs stopped early.

The logic on transistors costs a chain run 8 to 15 times more: the settle run at tt took 2422 s
(`make chain-transistors`, commit 9462fbd) against 263 s co-simulated.

## Folders

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the levels above the leaf cells, for transistor-level and co-simulated logic |
| rtl/ | the logic, its synthesis and SPICE scripts, its testbenches and its co-simulation wrapper |
| flow/ | OpenROAD-flow-scripts configuration, SDC and run script for the logic |
| layout/ | the drawing script of envdet and bbamp (KLayout, the kit's PCells), its plots, the finger merge |
| model/ | the real-number model of the chain and its testbenches |
| benches/ | ngspice decks and the command benches (RF calibration, trim search, chain runs, model) |
| signoff/ | sign-off configurations, the locked limits and corners, the pending list |
| tests/ | tests of the measurement code (cases/, fixtures/) and planted faults (faults/) |
| doc/ | datasheet and its plot generator, design review and its state, design failures, model note |
