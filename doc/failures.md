# Design failures

Each entry is a failure met while designing, its cause and the fix that stands in the sources now.

## Detector

- **The 5.8 GHz run read a rest current that was too low by 10%.** The rest current was averaged over
  the first 10 ps of the transient, which carried the displacement current of the sine's first slope
  through the gate capacitance. The carrier now starts after a quiet nanosecond, and the rest current is
  averaged over 0.2-1 ns.
- **The 2 MHz test carrier pulled down the shared gate bias and so moved the replica.** The bias node
  was decoupled by 1 pF for 5.8 GHz, which is 80 kOhm at 2 MHz, so the diode rectified the carrier
  that came back through the 50 kOhm gate resistor: at the -20 dBm level the bias node fell from 0.28 V
  to 0.03 V and VREP rose by 22 mV. The decoupling is now 4 pF, which keeps VREP within 0.5 mV at the
  -40 dBm level.
- **The 5.8 GHz average read 3% low with a 5 ps print step**, and its last two averages then differed by
  more than 1%. The run uses a 3 ps step, which is within 0.5% of a 2 ps run.

- **The detector drew 114 nA in power-down at fast_hot (review R3-3).** PD grounded IB, but Mdet and
  Mrep (VGS = 0) still sat under the full supply through RL and RLr. A 4/0.5 um PMOS switch opened by
  PD now feeds RL, RLr, the limiter and its amplifier (the node VDDS), shared by both sides: its drop
  while listening is 8.5 mV at tt and 16.6 mV at fast_hot (operating points of the clamp runs).
  Detector supply current with PD high (benches/envdet_pd.sp), before (the schematic of commit
  5342dc8) and after (extracted): 1.38 and 0.014 nA at tt, 0.005 and 0.038 nA at slow_cold, 113.9 and
  1.05 nA at fast_hot (`signoff sim signoff/envdet.toml pd --corner CORNER`).
- **The limiter clamped VREP - VDET near 0.3 V, not 0.1 V (review R3-5).** Its gate sat at DR, so it
  needed a threshold of overdrive, and an exponential clamp that leaves the -40 dBm step alone cannot
  be sharper than about 0.25 V from rest to 8 uA. The follower's gate is now driven by a small
  amplifier: a pair of 20 units on D against one on DR, its tail a copy of the bias diode, a 1:1 PMOS
  mirror; the follower turns on once D is about nUT ln 20 below DR and the loop holds it there.
  VREP - VDET with 2 and 8 uA of extra detector current, schematic, IB at the bias cell's current of
  the corner (`signoff sim signoff/envdet.toml clamp --corner CORNER --schematic`; before: the same
  bench on the schematic of commit 5342dc8): tt 241 and 277 mV before, 73 and 76 mV after; slow_cold
  344 and 376 mV before, 93 and 115 mV after; fast_hot 125 and 159 mV before, 56 and 86 mV after.
  Extracted (`signoff run signoff/envdet.toml`): 80 and 85 mV at tt, 92 and 112 mV at slow_cold, 63
  and 42 mV at fast_hot, where the strong carrier also pulls the replica down. The step at the -40 dBm
  current (about 230 nA) against the slope at 56 nA reads -3.0, +1.0 and +5.1% at tt, slow_cold and
  fast_hot after, -1.6, +0.2 and +8.1% before: the clamp cuts nothing that the search's 2% noise can
  show, and the 5% at fast_hot is the load's own compression.
- **The clamp ran out of headroom at slow_cold at the real -20 dBm current (review R4-1).** The NMOS
  follower from VDDS to D could pull D up no higher than its gate, which the clamp amplifier's mirror on
  VDDS drove at most to VDDS: at 28 uA it needed about 0.5 V of VGS above a source near 0.6 V (body
  effect, ss, -20 C), so VREP - VDET reached 148 mV and VAMP the rail. The clamp is now an 8/0.2 um
  PMOS from VDDS to D whose gate the amplifier pulls down (it can swing down to the tail, 0.65 V of
  VSG at 28 uA at slow_cold), so its drive no longer depends on headroom above VDDS. The amplifier's
  mirror diode moved to the wide side of the pair, which is now 12 units on D against one on DR (trip
  at nUT ln 12: 68-98 mV at 2 uA from slow_cold to fast_hot, where ln 20 put fast_hot at 114 mV), so CLAMP
  sits at VDDS at rest and falls once D is that far below DR. A common-source clamp into D's 10 pF
  left 7-15 degrees of loop margin; a 54 fF capacitor in series with 0.8 MOhm of rhigh from CLAMP to
  D (the resistor on D's side, so that its own capacitance stays off CLAMP) gives it back without
  slowing the turn-on as a plain Miller capacitor did (0.3 pF let VDET reach 278 mV at slow_cold
  for a 28 uA step with 0.1 us edges, schematic), and the mirror sits over the pair, since its diode CM starves while the clamp conducts
  and a long CM wire took 15-20 degrees. VREP - VDET with 28 uA drawn from the drain, before (the
  schematic of commit f3468ce, DC sweep with IB at the corner's reference current) and after
  (extracted, `signoff run signoff/envdet.toml`): 102.4 and 86.8 mV at tt, 147.7 and 73.4 mV at
  slow_cold, 114.0 and 105.2 mV at fast_hot. The step at 0.2 uA is unchanged (30.9, 46.5 and 18.8 mV
  extracted, 30.8, 46.4 and 18.8 mV before), and the detector's supply current at rest is 4.648 uA at
  tt (4.646 uA before, schematic). Loop margin on the extracted netlist (loop broken at Mca's gate, DC
  current drawn at D, 1 to 40 uA): at least 32 degrees at the three corners; for comparison the old
  follower's was 19-32 degrees on its schematic. A 28 uA step drawn from the drain with 1 us edges
  peaks at 102 mV on VDET at slow_cold (settled 73 mV; the follower gave 153 mV, settled 148 mV), with
  0.3 us edges at 127 mV. These loop and step figures come from hand decks outside the benches.
  The detector's supply current with PD high stays 0.015, 0.0001 and 1.30 nA at tt, slow_cold and
  fast_hot (extracted, `signoff sim signoff/envdet.toml pd`).
- **The clamp bench's first search read the supply current with the wrong sign** and drove the
  carrier to 10 V, where ngspice stopped ("timestep too small"); then it kept its results in vectors
  that the next run destroyed. The sign is right, the ceiling is 5 V and the results are stored before
  each run is cleared.
- **A 2 MHz carrier switched on at once stopped the extracted detector at slow_cold** ("timestep too
  small" at ib_det on the carrier's first step). The carrier rises over 1 us.

## Reference

- **Power-down current of 20-140 nA.** The 16 low-threshold units of the multiplier leaked from the
  parked PMOS gate line through the resistor. An NMOS switch now opens the resistor in power-down.
- **A ratio-only BIAS_OK missed a brown-out.** BIAS_OK now compares the reference with a replica of
  the multiplier's big device on three times the resistor, and a chain of long PMOS throttles that copy
  at low supply, so it falls at 0.66-0.79 V.
- **The start-up limiter, switched at its gate, dumped 0.15-0.3 V of channel charge onto the NMOS gate
  line** and delayed the start by microseconds. The limiter stays on and a short switch sits at the
  gate-line end.
- **Gate tunnelling in the 150 um limiter chain drew 6 nA in power-down at fast_hot.** A PMOS switched
  by PD now sits at the top of the chain.
- **BIAS_OK followed VDD up on a 10 us ramp at slow_cold.** 30 fF of cap_cmim on the detector node and
  10 fF from the inverted node to VDD hold it low.
- **A Schmitt trigger on BIAS_OK made operating points fail at slow_cold in large decks.** It is a
  plain inverter now (the start-up loop gives the hysteresis), with a nodeset on the multiplier's nodes
  in the benches.
- **A 10:1 current ratio built by width gave 4.7-20 nA over corners.** The ratio is 14 matched units to
  one.

- **BIAS_OK stays high in a 0.6 V dip at ff, 1.32 V, -20 C; not fixed (three attempts).** The trip
  point is set by a chain of long PMOS throttles against the reference's own current, which rises with
  temperature: a sweep of the supply (0.4 V to 1.32 V and back, hand deck of the bias alone) put the
  falling trip at 0.50 V (ff, wcs passives, -20 C) to 0.83 V (ss, 85 C), so at the fast cold crossing
  BIAS_OK misses the start-up bench's 0.6 V dip (rows bias_ok_dip and bias_ok_clean at fast_hot, -20 C).
  Attempt 1: a diode-connected PMOS in the pull-up next to the detector node, whose VSG falls with
  temperature, with two throttles (0.5u/4u): trip 0.63-0.95 V over twelve crossings and every start-up
  flag met, but the diode couples a fast supply ramp onto the detector node, BIAS_OK rose before the
  reference ran, switched the start-up off, and the reference started 28 us late at slow_cold (PD held
  low through a 2 us ramp). It also broke the operating point of decks with the detector at slow_cold.
  Attempt 2: the diode at the top of the chain (three sizes): no coupling, but trips of 1.0-1.15 V at
  ss, too close to the 1.08 V supply. Attempt 3: attempt 1 with the detector node's capacitor raised
  from 20 to 63 and 120 fF against the coupling: the reference started on time, but the 10 ms ramp of
  the start-up bench stopped with "timestep too small" at the multiplier's gate line at slow_cold,
  -20 C and at two crossings. The bias cell is back to the landed design; the rows stay on
  signoff/pending.

## Delay cells

- **Delay mismatch of 5% (sigma)** with 0.15u/10u PMOS mirror units, more than the trim range could
  absorb on top of process. Units of three 0.45u/10u devices in series and a long comparator load give
  1.4%.
- **54 rhigh units in the threshold resistor gave a singular first Newton step** and an operating-point
  failure at slow_cold. Each binary segment is one instance, its length corrected for end resistance.
- **The large second-stage load kicked the shared 1.8 pF PMOS gate line**, which took 10 us to recover:
  FIRE chattered at slow_cold and the delay remembered the last cycle by 0.3%. The load is small now and
  a half-unit resistor shorted by FIRE gives 1.5% of hysteresis.
- **"Timestep too small" at the DLY_RST edge in one of eight mismatch samples.** 98 fF of cap_cmim on
  the threshold node.
- **Floating nodes in series stacks at -20 C made operating points fragile.** One short reset switch and
  a two-input NOR on the combined reset.

- **At slow_cold the first ramps after power-up fire at once.** With the reference started from a
  supply ramp, a cell fed by the bias raises FIRE right at the release of DLY_RST for about 20 us after
  the reference has come up (both before and after a one-clock restart), while a cell on an ideal
  100 nA does not. The chain's SETTLE lasts 125 us and covers it; the delay bench now powers up with
  DLY_RST held high and times each ramp from a one-clock restart after that.

## Amplifier and comparator

- **High-pass corner of 2.6 kHz at fast_hot.** The NMOS replica of the DC feedback used wide fingers
  against a 1 um element, so its ratio drifted over corners and its diode left saturation at 85 C. It
  now uses 38 fingers of the element's own width and lengths of 50 and 100 um: 1.0-1.25 kHz at every
  corner.
- **After start-up VAMP sat 0.15 V off and COMP toggled after SETTLE (slow_cold).** The detector's step
  from VDD to VDD - 0.4 V drove both amplifier inputs to -0.3 V, where the SETTLE PMOS barely conducted,
  and recharging through the 6 MOhm divider sagged VREF by 10 mV. The non-inverting input is held to
  VREF by an 8 um PMOS in its own well at VREF, the divider is 1.5 MOhm, and the inverting-side switch
  has the same size so that their injections cancel.
- **Power-down current of 15 nA (amplifier) and 13 nA (comparator) at fast_hot.** Long low-threshold
  NMOS mirrors leaked through the power-down pull-ups. Series NMOS switches opened by PD and 1 um long
  inverter PMOS bring them to 1.8 and 1.9 nA.
- **Static hysteresis of 11 mV.** The cross-coupled to diode ratio is 1.6 now: 19-22 mV at the three
  corners.
- **The amplifier bench read 284 degrees of margin for an oscillating amplifier.** Its phase was the
  continuous phase of the loop gain, so a loop past -180 degrees read as a large margin. The margin is
  wrapped into (-180, 180] now; the planted Miller-capacitor fault reads -76 degrees.

- **Overload recovery of 6.0 us at slow_cold** once the amplifier bench took its bias from the
  reference (56 nA there, not an ideal 100 nA). The tail and the output source are 1.5 times wider
  (450 and 600 nA at tt): 4.3 us at slow_cold, 2.1 us at tt.
- **A high-pass corner of 1.99 kHz at fast_hot** against the 2 kHz row, with the reference's 193 nA.
  Narrower replica-bias devices of the DC feedback (0.4 and 0.45 um for 0.5 um) brought it to 1.78-1.89
  kHz but made the operating point of the amplifier bench fail at slow_cold (Newton fell back to a
  transient operating point, which left VAMP 10 mV off), so they stay at 0.5 um and the corner is met
  with 6 Hz of margin on the schematic.
- **A high-pass corner of 2.0009 kHz at fast_hot on the extracted amplifier** (2.0006 with its
  fingers merged). The DC feedback's gate replicas are shorter (8.5 um for 10 um in the PMOS, 42.5
  for 50 in the NMOS), so each element carries IF/89 in place of IF/76: 1.78 kHz at fast_hot, 0.95
  at tt and 0.58 at slow_cold (amp bench, extracted amplifier). The same run gives 4.78 us of
  overload recovery at slow_cold, where signoff's unmerged extraction had read 5.89 us.
- **COMP rose in 5-5.3 ns at slow_cold** with a wider output inverter: OUT slews at the mirror
  current, and two inverters cannot sharpen it. Four inverters, each about twice the last: 0.10-0.24
  ns at the three corners and 0.10-0.21 ns at twelve crossings (comp_edge bench). A first measure read
  8 ns because one step of the 160 us transient spanned the edge; the edges have a short run of their
  own with the step bounded.

- **A first clamp for review R4-1 and a first reference window for R4-2 were built in the previous
  session and not taken in: the model bench failed with each.** The clamp (a 40 um follower whose
  gate a mirror on VDD pulled up) held the drain step flat from 2 to 40 uA, and the model's load fit
  then stopped ("the step must rise with the current", review R4-4). The window (the comparator's
  pair seeing its reference through fractions of VDD) put the model bench's operating point at VAMP =
  0.59 V instead of 0.447 V, and the operating point fell back to a transient one. Their branches were
  not kept in this repository. R4-4's load law with a clamp knee and the PMOS clamp above (R4-1) are
  now in; the reference window is still open (signoff/pending, design_review).
- **A reference ceiling for review R4-2, built on a branch this session, stops the pumped reference
  but loses COMP edges early in a -20 dBm interferer at slow_cold; not taken in.** An NMOS pass
  device (2/4 um) fed the reference's 25 MOhm from VAMP, its gate a replica's VGS (0.3/40 um at
  5 nA) above VREF (a new comparator pin), so that it carried no current at rest and cut off about
  nUT ln 67 above VREF. A four-block recovery bench (the 5.8 GHz drain currents: 27 periods of a
  32 kHz -20 dBm interferer, 100 us of silence, the -40 dBm pattern; schematic comparator, extracted
  detector and amplifier, the old clamp) gave the first COMP rise at 0.113 periods at slow_cold
  (2.285 without the ceiling), 0.077 at tt and 0.048 at fast_hot. But the reference then rose at a
  fraction of its old rate while VAMP's low phase sat 15-20 mV above rest: at slow_cold periods 1 to
  6 of the interferer had no COMP edge, which quiet_two_edges would fail. The pass device's gate
  cannot rise past VDD, so at 1.08 V the ceiling cannot sit high enough; a cascode form moved the
  comparator's offset to -9 to -14 mV. Open: a ceiling that lets the reference rise at its old
  rate up to about VREF + 100 mV and holds it there (signoff/pending, design_review).

## Logic

- **Stale FIRE synchronisers** held the previous ramp during the DLY_RST clock, so the first counted
  edge was lost (WAKE at 3.65 periods instead of 3.15). Both synchronised FIRE signals are gated with
  DLY_RST low.
- **WAKE glitched at a TRIM change (gate level)** after abc merged the output mux into other gates. The
  mux is a kept kit cell.
- **Yosys's write_spice listed pins in Liberty order with no supplies** and joined renamed nets with 0 V
  sources. The synthesis script gives each kit cell its .subckt pin order, splits nets and appends the
  supplies.
- **The logic alone leaks about 750 nA at fast_hot**, over the whole power-down budget. Not fixed yet:
  see signoff/pending.

## Benches

- **The settle bench read VAMP settled at 372 us at tt** although its 20 us running mean stopped moving
  at about 80 us: the injected detector noise, amplified five times, wanders that mean by about 1 mV
  (0.6 mV rms), so some window always lay outside 1 mV of the record's last point. The running mean is
  now judged against its mean over the last 100 us, with the plan's 1 mV widened by three sigma of that
  wander (printed as vamp_wander_mv): 54 us on the same record.

- **The 5.8 GHz calibration failed at slow_cold**: the last two 2 ns averages of the 22 ns run differed
  by 3.3%. Where they differ by more than 1%, the run is repeated twice and four times as long; at
  slow_cold the 46 ns run agrees within 0.3%.

- **The 2 MHz carrier drove the detector 1.4-1.7 dB harder than the 5.8 GHz current (review R4-6).**
  The calibration matched the detector's ground current over the carrier's first period, with the
  drain held as in the 5.8 GHz run, but at 2 MHz the rectified current keeps growing after that
  period. The carrier is now matched on the settled drain step where the detector's load is linear:
  the 5.8 GHz current is drawn at the drain as DC, and a staircase of six carrier levels about the
  first-period match is interpolated to the same VREP - VDET, then checked by one run at the chosen
  level (printed as drive_error_db, row drive_match). The -40 dBm carrier fell from 408.7 to 363.2 mV
  at tt, from 277.1 to 250.1 mV at slow_cold and from 781.1 to 564.1 mV at fast_hot, and the -46 dBm
  one from 243.5 to 178.5 mV at tt, with every check within 0.01 dB of the DC step; WAKE came at
  3.194, 3.248 and 3.194 periods at -40 dBm and 3.248 at -46 dBm at tt (signoff sim wake at the three
  corners, pin_dbm -40 and -46, on commit 3862896, extracted detector and amplifier, logic
  co-simulated). The same tt deck at -46 dBm with no carrier and the 5.8 GHz current (57.13 nA)
  drawn at the drain as a 14 kHz on-off pulse also woke at 3.248 periods in the same noise draw
  (hand run). Where the clamp conducts (the -20 dBm interferers) the first-period current is still
  matched, because the clamp takes current, not a step.
- **The staircase's levels of 20 us read the settled step 4% low at slow_cold**, where the detector's
  slower pole is slowest: the check run at the chosen level gave 47.36 mV against 48.98 mV of DC
  step (drive_error_db -0.29). An 80 us level settles at 49.38 mV and reads 49.35 mV 40 us in, so the
  levels last 40 us. At fast_hot the -46 dBm target lay 5.9 dB under the first-period match, below
  a staircase of -4 to +1 dB, and the bench failed: the levels are now 2 dB apart from -8 to +2 dB,
  and up to two corrections by the staircase's fitted exponent follow a check run more than 0.1 dB
  off.

- **The 270 kHz reject run stopped before simulating**: its 1 us envelope edges do not fit a 3.7 us
  period. The edges are a tenth of the period for envelopes faster than 100 kHz.
- **amp_recovery read 5.89 us at slow_cold and the planted fault feedback_cap_doubled went unjudged**
  (clean-clone CI of 05e9de5) after the substrate ties changed only the amplifier's wiring
  capacitance: the amp bench's and the model bench's operating points at slow_cold no longer
  converged by gmin stepping and fell back to ngspice's transient one, which left VAMP at 0.493 V and
  drifting instead of 0.402 V. The amplifier's inputs sit on high-ohmic feedback elements, so their
  DC level is poorly conditioned. Both benches now start INN, INP, VAMP and VREF at 3/8 VDD
  (.nodeset): amp_recovery 4.79 us at slow_cold and every corner's operating point converged
  (signoff sim amp and model on 44dd552, the amplifier extracted, and in the model bench the
  detector too). Two of the amp bench's 30 mismatch samples still fall back (tt sample 5 and
  slow_cold sample 6; slow_cold samples 5, 6 and 7 did in the CI of 05e9de5), so the stretch row
  amp_offset_spread stays not measured (signoff/pending).

## Simulation

- **The logic counted SETTLE wrong and raised WAKE with no COMP edge on transistors**, while the same
  gate netlist passed its Icarus bench. ngspice's default charge tolerance (1e-14 C) is ten times the
  charge of a standard-cell node, so gear stepped over a clock edge in one step of about 0.6 ns and some
  flops landed in the wrong state: SETTLE lasted 15-18 clocks instead of 32. Every transient with the
  logic on transistors now runs with chgtol = 1e-16 C (benches/macro.py, LOGIC_OPTIONS).
- **"Timestep too small" at a clock edge, at a node resting on a rail; cause found in the next note.** PD, CLK, THR0, COMP,
  or the inner node of a buffer driving PD, after 15-130 us of a chain run with chgtol = 1e-15 C.
  Newton failed at every step size down to 1e-18 s. A NOR2 clock gate and four flops with PD held at
  0 V through 1 kOhm reproduce it; PD held at +-10 mV does not fail. The cause was not found then. Attempts,
  each of which still failed in at least one run: looser Newton tolerances (vntol up to 1e-4 V, abstol
  1e-11 A), a 1 TOhm shunt on every node, gmin 1e-11, ideal pin drivers, kit buffers as pin drivers,
  chgtol = 1e-16 C with reltol = 1e-3 or 1e-4 (tighter steps made it rarer: the tt runs held); with
  trapezoidal integration the reset synchroniser changed at a falling clock edge. In the sign-off run
  of commit bd946e6 the chain stopped so at PD's release at fast_hot and at 89 us at slow_cold. The
  host's PD and CLK levels now sit 10 mV inside the rails and the strapped pins are wires: in the run
  of commit 7ddd5e2 the fast_hot settle and wake runs then passed PD's release, but the slow_cold
  settle, wake and window runs still stopped (at 85, 73 and 77 us, node PD) and the fast_hot window
  run at PD's release. Those rows stay pending (chain_convergence). The level offset works round a
  simulator failure, not a circuit one; it is kept because a host's levels are never exactly on the
  macro's rails, and the cause is still to be found.
- **The iq bench's logic run stopped at 22.46 us ("timestep too small", node pd): a Newton
  iterate that diverged to NaN, from which no retry could start; fixed in the bench.** The routed
  logic alone on transistors (the iq bench's second run, commit efe8568) stopped 0.5 ns into the
  falling CLK edge at which the reset synchroniser releases the flops. A debug wrapper around the
  kit's PSP library (not part of the project) printed, for each Newton iteration, the largest
  change of any unknown. ngspice had stepped 0.83 ns into the 2 ns edge; Newton swung logic nodes
  between +1.2 and -3.7 V for ten iterations, then ran away (VDD_LOGIC 2.4 V, inner nodes 50 V,
  700 V, 8 kV, 6.7e12 V), and from the 23rd iteration the whole solution was NaN. The kit's PSP
  103.6 has no $limit, so nothing bounds a device voltage between iterations as the built-in MOS
  models' limiting does. After the failed step ngspice keeps the last iterate in its solution
  vector, and the capacitors and the OSDI models read their voltages from it: every retry, with
  the step cut eightfold down to 1.25e-18 s, began from NaN, which is why Newton failed at every
  step size. Writing the last accepted solution back at the PSP's first evaluation of a retry did
  not help, since the capacitors are loaded before it. "pd" is only the first unknown ngspice
  checks. So the stop comes from a step too long for a switching event, and it is final once
  taken. Attempts on the same deck: KLU instead of Sparse, the same stop at 22.4615 us; trtol = 1
  (pulse clock), past that edge to a stop at 32.23 us, a rising CLK edge (206 s of one thread);
  the clock as a PWL of the same waveform with a point every 0.1 ns along each edge, past every
  clock edge to a stop at 182.345 us, where ngspice tried a 13.8 ns step while the recorded FIRE_S
  rose (the first run had stepped over its edge, so the record ramps 1.2 V in 0.37 us) and Newton
  ran away in the same way (851 s). The bench now takes both: the clock's edges as PWL points, and
  each recorded segment that moves more than 20 mV cut into 20 mV pieces. With them the logic run
  ends its 222 us: listen_current 8.252 uA at tt (signoff sim iq at tt, commit da9e386, 967 s of
  one thread for both runs). The whole macro with the logic on transistors was tried once so, by
  hand: the settle deck that `ISOTOL_LOGIC=transistors signoff sim settle` wrote at slow_cold
  (-40 dBm, THR 3, commit da9e386), with only its clock replaced by the PWL clock and its record
  cut to 60 us, ran through 60 us without a stop (486 s of one thread; WAKE below 22 nV after
  20 us), past the 26.4 us where the pulse-clocked run had stopped (commit eb82d90). Its whole
  350 us and the wake deck were not run; the chain benches still drive the pulse clock. The
  power-down bench, which the change does not touch, still passes at slow_cold (6.82 nA,
  signoff sim pd on commit da9e386).
- **A toggle flop toggled twice on one COMP edge, so the chain never woke at tt.** The first chain run
  on transistors showed COMP at the 14 kHz pattern but no WAKE within 4.5 periods, and the window run
  read a 15 kHz period as rejected: the COMP-clocked rise toggle changed at both edges of one pulse,
  the logic saw two rising edges, and the second, in the restart clock, reloaded the counter. Six flops
  on their own reproduce it: with reltol = 1e-3 the two toggles changed 14 and 17 times on 9 pulses
  each, with reltol = 1e-4 (and with trtol = 1) once a pulse, as they should. The chain, window, listening
  and power-down runs use reltol = 1e-4 with chgtol = 1e-16 C, about twice the steps of the first run.
- **A -20 dBm reject run took 23 minutes of one thread.** In overload the chain takes 79 points a
  microsecond of interferer against 42 at -40 dBm (a 405 us run at tt, 32 kHz: 3.5 Newton iterations
  a point in both, 23% of the points rejected). The amplifier's extraction merged like the
  detector's (30 transistors for 109 fingers) cut the CPU time of that run by a fifth, and a
  truncation-error tolerance of 14 (xtrtol, twice ngspice's default of 7) by another third: 47
  points a microsecond, every COMP edge of the run within 0.2 us of the run at 7 and the same count.
  The co-simulated chain benches all run with xtrtol = 14. The merged amplifier was taken back: in
  the sign-off run of commit cf9d90e the two faults planted in its drawing failed to build, since
  `signoff extract` refuses a drawing that differs from its schematic, so the merged netlist could
  not carry them. The amplifier is simulated from signoff's own extraction again. In the sign-off run
  of commit 9969bdd that followed, the tt reject runs at -20 dBm then stopped with "timestep too
  small" inside the interferer (32 kHz at 198 us, 6 kHz at 339 us), which had passed with the merged
  amplifier: in overload the looser tolerance leaves these runs at the edge of convergence (see the
  slow_cold runs below, one of which ran through at xtrtol = 7). Fixed with the quasi-static
  detector of the next entry.
- **Both -20 dBm reject runs at slow_cold stopped; the quasi-static detector fixed five of the six
  -20 dBm runs.** With the merged amplifier and xtrtol =
  14 (signoff sim reject at slow_cold, commit 5c3983a) the 32 kHz run stopped with "timestep too
  small" at 323 us (ngspice naming node PD) and the 6 kHz run at 839 us (node VREP), both inside the
  interferer, where the detector's clamp is out of headroom at that corner's 27.8 uA (review R4-1).
  In the sign-off run of commit a3aa760 (xtrtol = 7, signoff's own amplifier extraction) the same two
  runs had not ended after 90 minutes of wall time on a loaded machine. The 32 kHz deck of commit
  5c3983a rerun by hand at xtrtol = 7 ran to its end: no wake, two or three COMP edges a period,
  none after the interferer, VAMP up to 1.090 V (30 minutes of wall time). So the stop comes with
  the looser tolerance. Rather than xtrtol = 7 at about twice the CPU time, the reject runs now run
  the detector's RF transistors quasi-static (rfmode=0): at 2 MHz their channel charge follows the
  gate, and the bench checks it, printing the first-period rectified current of both models at the
  run's carrier (row quasi_static_match, 0.073-0.139 dB). With the old clamp the tt and slow_cold
  32 kHz runs then ended, with every quiet row met (signoff sim reject on a copy of commit f3468ce
  with the change). With the PMOS clamp as well (signoff sim reject at the three corners on commit
  d3764a0) five of the six -20 dBm runs and both -40 dBm runs at tt end, in 611-1069 s of chain; the
  slow_cold 6 kHz run still stops with "timestep too small" at 1214.7 us, 227 us after its
  interferer, no cause recorded by ngspice (signoff/pending, quiet).
- **The chain's operating point failed at slow_cold with the logic co-simulated** (NaN at every
  gmin and source step). The chain runs now power the macro up from zero with PD high (uic, 0.5 us
  ramp), as a battery insertion does: no operating point is needed, and the slow_cold settle, wake and
  window runs complete.
- **A failed operating point falls back silently to a transient one**, which at slow_cold left the
  detector without current (injected noise 35 uV instead of 174 uV, a quasi-static detector current of
  3 nA). The benches' runner now fails a run whose log shows the fallback.
- **With 50 ns CLK edges the co-simulated chain stops.** A wake and a window run at tt with the
  host's clock edges at 50 ns (a copy of commit 1f4899d) both stopped at 26.4 us with "time
  reversal in Icarus Shim VPI": Icarus had taken a bridge event that ngspice then stepped back
  over. With the 2 ns edges of the listening benches no run has met it. Not fixed (signoff/pending,
  clock_edge).
- **d_cosim fed the gate netlist nothing through vector ports.** ngspice maps the nodes of a vector
  port of an Icarus top module from its most significant bit down, so the logic saw its inputs in
  reverse and never left reset. The co-simulation wrapper has one scalar port for each pin.

## Model

- **The detector law read 1.6 dB low.** It was first taken from the RF calibration's carrier runs, which
  average the detector current one microsecond after the carrier starts with the drain held by its
  capacitor. The settled chain draws more: at tt and -40 dBm VDET steps by 43.9 mV where the law gave
  35 mV. The law now comes from a staircase of settled carrier levels, each step read back through the
  load's fitted curve.
- **A linear high-pass put the model 1.65 dB under the transistors.** The model gave 112 mV at VAMP
  against 136 mV at tt. Between bursts the off-level sagged with the small-signal corner (153 us), while
  on transistors it hardly moves: the feedback element across Cf is a leakage that saturates once VAMP
  is more than a few tens of mV above INN. The model now has that element, its pull
  (V_F/tau)(1 - exp(-w/V_F)), with V_F from the fall of a moderate step in a block run (32 mV at tt).
  The error fell to 0.37 dB at tt.
- **The feedback element's fall read negative at slow_cold.** The moderate step was read from 20 us
  after it, while the cold detector was still settling, so VAMP still rose there. The fall is now read
  from 40 to 75 us after the step (V_F 29 mV at slow_cold).
- **The bias run stopped at PD's release at fast_hot** with "timestep too small" at node pd. With a
  charge tolerance of 1e-16 (as in the chain runs) it runs; the two model-bench runs that release PD
  set it.
- **At -20 dBm the model's VAMP stuck at its upper limit.** The amplifier switched between its linear
  and saturated equations on the state before each step, so a whole input step was taken by the wrong
  one. The state is now the voltage q that a limitless OTA would hold, and the voltage across Cf
  follows it, 1/(G+1) as far beyond a limit.
- **A testbench with parameters that have no default hung vvp.** Icarus does not take such a module as
  a root, so the kit's cell models became the roots and the bench never ran. The benches give their
  parameters a default that they refuse, and iverilog is given the root with -s.
- **The logic bench saw an unknown WAKE at the first clock.** The logic's asynchronous reset was
  released at time zero before its flops waited on it, so they stayed unknown until a clock edge.
  BIAS_OK is now unknown until PD is first driven, and the benches assert PD 1 ns into the run, so the
  reset has a real edge.
- **A 2 us model step lost 5% of the comparator's edges** in a -20 dBm record of random envelopes
  (1873 rises in 1981 periods, against 1983 at 1 us). The record runs at 1 us.
- **The feedback element's fall read negative again at slow_cold** (sign-off run before this fix:
  fall -4.77 V/s, step 676 mV). The cause was not the fall's window: the small-signal run's operating
  point had failed and ngspice had fallen back to a transient one, which left the detector's bias at
  0.107 V (0.371 V at rest) and the amplifier's inputs near 0.9 V with its input pair off. The gain
  read at 14 kHz was 0.02, so the moderate step's current was 42.5 uA where about 0.13 uA gives
  0.2 V, and VAMP sat at its upper limit. At rest the comparator's reference equals VAMP, so its
  latch sits at its trip point, and with the comparator on VAMP every stepping method failed (with
  the comparator or the amplifier left out, the same point converges at once; a nodeset on the latch
  converged in one netlist order and failed in the next, and an .ic on it did not help the law's
  run). The runs from rest read nothing at COMP: the small-signal run now keeps the comparator's
  input and reference but not the inverter on COMP, with the latch set to the state that parks COMP
  low; the detector law, which reads only VDET - VREP, runs without the comparator. Both refuse a
  fallen-back operating point, as the amplifier's run does, and a moderate step outside 0.1-0.4 V
  stops the bench.
- **The transistor run stopped at PD's release at fast_hot** ("timestep too small" at xbias.vgn,
  1.5 ns into PD's 5 ns fall, with chgtol 1e-16). In 20 us runs any change to the time grid got it
  through: a 10 ns largest step, trtol 1, more vertices on the edge, a power-up from zero, or reltol
  1e-3. The last was not kept: at tt reltol 1e-3 read the 14 kHz component of VAMP at 152.8 mV
  against 135.8 mV at 1e-4 (1.0 dB). PD's and SETTLE's falls are now written with a vertex every
  0.5 ns, the same 5 ns straight line, so the run steps through them in short steps.
- **Once the small-signal run was fixed, the transistor run failed at slow_cold before it started**:
  the operating point with PD high failed in every stepping method and so did the transient one
  ("Transient op failed, timestep too small"), as the whole macro's does in the chain benches. The
  run now powers the blocks up from zero with PD high (uic, a 0.5 us supply ramp), as the chain
  benches do. The tt figure did not move (transistors 135.8 mV, model_agreement 0.32 dB).
- **The load law could not follow the clamp amplifier, and its fit ended at a search bound without a
  flag (review R4-4).** The law G v + I (exp(v/V) - 1) had no knee: on the model bench's sweep of the
  extracted detector its limiter voltage went to the 5 mV end of its search at tt and fast_hot, and
  the worst step errors were 14.7, 34.1 and 15.8 mV at tt, slow_cold and fast_hot; a flat clamp
  stopped the fit ("the step must rise with the current"). The law is now R_L below the clamp
  voltage and the clamp's conductance with its follower's square law above it, joined over a fixed
  1 mV knee; the fit fails at an end of its search and accepts a flat top. The model's drain step,
  linearised where it started, overshot the new knee (to 142 mV for 102 mV at tt from rest at
  26 uA): it is now linearised where it ends.

## Layout (envdet and bbamp)

- **The two-finger M26 was drawn 5.35 um below its row, and LVS found all its terminals open.** The
  drawing script placed a device by its total width instead of the width of one finger; it uses w/ng.
- **Drops of the two rows met in the channel** (eight Metal3 conflicts in the first bbamp drawing):
  the tracks were in no order, so a PMOS drop to a low track crossed an NMOS drop to a high one. The
  tracks are ordered by the row that uses them, the load mirror and the second stage sit where no
  deeper PMOS drop comes down, and the script refuses a drawing with two nets' routing closer than
  the metal spacing.
- **The well ties of the second M17 column touched the first column's diffusion**: Magic extracted
  a pnpMPA and DRC reported pSD.e, Act.b and Cnt.b. The columns are 1.3 um further apart.
- **A jogged source stub missed its strip** (M1.a notches at M9 and M13): the stub's box was drawn
  from the strip's left edge to the jog. It now spans the strip and the jog.
- **41 parts of bbamp's N+Activ lay over 20 um from a substrate tie** (the kit's latch-up rule LU.b,
  issue 21 on commit 7fc5d1c): the fingers of the diode M16 (42.5 um long, ties only at their ends,
  22 um from their middles), M12 and M14 (100 um long) and one end of the load mirror (20.2 to
  20.7 um). The kit's deck, which signoff runs, passed them, since it flags only a device that no
  tie's reach touches at all. A ptap1 strip now runs under every tenth finger of M16, along M12 and
  M14 and along the mirror's far side, and the drawing script refuses any part of N+Activ outside the
  NWell farther than 20 um from a tie (commit 5cc249a; signoff run of signoff/bbamp.toml: PASS, gain
  unchanged, area 54419 to 57233 um2, extracted layout).
- **Resistor bars at 1.3 um pitch** left their SalBlock 0.40 um apart (Sal.b, 0.42 um); 1.4 um.
- **The cmim PCell insets its TopMetal1 by 0.55 um on 20 um units** (0.04 um on 16.3 um units), so a
  top-plate tab that began 0.5 um inside the edge made a notch (TM1.b). Tabs begin 2 um inside.
- **A one-drop track of 0.3 by 0.3 um** broke the Metal2 area rule (M2.d): tracks are at least
  0.9 um long.
- **Two VSS drops 0.13 um apart made one Via2 of odd size** (V2.a): the divider moved 2 um.
- **The schematic's Miller fault no longer changes what the chain simulates** once bbamp is drawn:
  the benches take the extracted netlist, so tests/faults/miller_cap_on_diode.patch now misconnects
  C16 in the drawing script (built by `make layout`): -76.7 deg at tt on the extracted amplifier
  (`signoff sim signoff/isotol.toml amp --corner tt --samples 0` with the patch applied).
- **The RF gate node GD carried 39 fF of wiring** (18 fF of it to IB) when the detector gates, Cc
  and the gate resistor met on a channel track, against the 2 fF that the schematic estimated: with
  the board match of the benches (14 nH, 40 fF, tuned on the schematic) the rectified current at
  -40 dBm and tt fell to 37 nA, and the 5.8 GHz run did not settle. A short Metal2 bus over the
  fingers now joins the detector gates, Cc (beside the array) and the gate resistor: 10.5 fF
  (`signoff extract signoff/envdet.toml`), 137 nA at -40 dBm and tt through the same match
  (build-only check of rf_level.calibrate on the extracted detector). The drawn input still resonates
  with that match at 5.40 GHz instead of 5.77: a 33 fF shunt puts it at 5.74 GHz, with 3.79 V/V
  from the source to the gate at 5.8 GHz against 3.75 on the schematic (AC sweep, tt).
- **The drawing fell behind the schematic**: M21 and M27 were widened in the bbamp schematic to 9 and
  12 um (overload recovery at slow_cold) while the drawing script still placed 6 and 8 um. Both are
  now drawn as single fingers of the schematic's width, with the VDD well 4 um deeper and C1 and C16
  4 um higher (DRC clean, LVS matched: `signoff run signoff/bbamp.toml --only drc,lvs`).
- **The schematic's feedback-capacitor fault no longer changed what the model simulates**: the model
  bench takes bbamp's extracted netlist, so m=2 on Cf in the schematic left the drawn amplifier as it
  was. tests/faults/feedback_cap_doubled.patch now draws the array's centre dummy as a second feedback
  unit (built by `make layout`).
- **The clamp bench cost 26 CPU-minutes a sign-off run** (`signoff run -j 2 signoff/envdet.toml`: 1567 s
  user, 16:52 wall): it bisected the carrier amplitude seven times for each of four currents, a 40 us
  transient each time, 28 a corner. Only the 2 and 8 uA levels are kept, both in one 30 us run, and a
  secant on log amplitude (slope 2 at first, the first guess scaled from tt by ib^0.75) brings each
  current within 2% of its target in two or three runs: 157 s user, 2:43 wall with -j 1. VREP - VDET
  at 8 uA, extracted detector, before and after: 85.1 and 84.8 mV at tt, 111.7 and 110.5 at slow_cold,
  42.2 and 41.4 at fast_hot. The step-loss figure (56 and 223 nA) is no longer computed.
- **The delay ramps idled at the rail in silence** (review of the first landing, R3-6): only TRIM
  restarted them on FIRE_L, so after a long silence the first delays came early. In SILENT each
  synchronised FIRE_L now restarts them too; the logic bench's case "silence" counts the restarts.
- **The flow stopped in the clock tree's hold repair** (RSZ-0060, maximum buffer count): the SDC's
  1 ns clock uncertainty held for hold too, so every shift-register path missed hold by up to
  0.87 ns. The uncertainty is 1 ns for setup and 0.1 ns for hold; ten hold buffers remain.
- **The synthesised logic leaked about 750 nA in power-down at fast_hot** (review R3-3, DR7). It sits
  on its own rail behind a PMOS header opened by PD (xschem/logic_power), with WAKE, SETTLE and
  DLY_RST held by isolation gates on VDD: 4.6 nA for the logic and its switch in a hand run
  (benches/logic_leak.sp at fast_hot, synthesised netlist, first 8 um header).
- **The logic's rail dipped 324 mV at a clock edge** behind that 8 um header (hand run at fast_hot,
  routed netlist): the edge draws its charge in well under a nanosecond, from the rail's own 2 pF.
  A 32 um header alone left 199 mV; with a 2 pF cap_cmim reservoir on the rail, 134 mV at the
  worst edge (the first count of SETTLE), and the mean drop is 0.3 mV.
- **With SETTLE and DLY_RST held low in power-down, the operating point failed at tt** (pd and iq
  benches: gmin and source stepping, then the transient operating point, all failed). Low, they left
  the amplifier's settle switches and the delay cells' ramps without their reset in power-down, so
  those nodes floated. They are now held high there, as the logic's reset held them before (the
  logic's OR with PD); WAKE alone is held low. A clamp also holds the unpowered rail at VSS.
- **The listening run stops with "timestep too small" once the logic sits behind its switch; not
  fixed.** The iq deck at tt stops at a CLK edge or at PD's release, ngspice naming node PD, in every
  attempt (signoff sim, iq at tt, this branch): routed netlist with port buffers, 24.4 us (also with a
  0.25 us step limit); without port buffers, 22.5 us; header driven through two inverters, 22.5 us;
  with KLU, 22.5 us; with 1 pF on the PD pin, 18.6 us; with 20 ns CLK edges, 36.1 us; with a MOS
  gate-oxide reservoir instead of the cap_cmim one, 10.0 us (PD's release). The same deck with the
  synthesised netlist behind the switch stopped at 122 us, and with the routed netlist on VDD (no
  switch) at 133.8 us, so the switch is not the cause alone. The early stops fall on the edges with
  the deepest rail dip (the first counts after the reset). Like the chain's stop above, the cause is
  not found; the listening row is open (signoff/pending). The flow leaves the ports unbuffered all
  the same (13 fewer cells).
- **The listening run with the macro powered up from zero stops as well, and so does the logic
  alone.** With the chain's power-up (uic, PD released at 10 us) and its injected noise, the iq run
  at tt stopped at 22.46 us, and without the noise at 18.56 us (node PD named both times). The bench
  was then split in two runs: the macro with its logic co-simulated gives 8.08 uA at tt, and the
  routed logic alone on transistors behind its switch, driven by the clock and by the BIAS_OK, COMP,
  FIRE_S and FIRE_L of the first run, stops at 22.46 us too, the falling CLK edge at which the reset
  synchroniser releases the flops. So the stop lies in the logic and its switch, not in the analog
  blocks. The same logic deck stopped at 12.7 us with trapezoidal integration, at 16.6 us with reltol
  1e-3, and at 22.46 us with the pins 10 mV inside the rails; no node was outside the rails 11 ns
  before the stop. The row stays open (signoff/pending) with the estimate.
- **SETTLE and DLY_RST dip for a few nanoseconds at PD's release.** The power switch's isolation
  gates hold them high in power-down and pass the logic's outputs as soon as PD falls, while the
  logic's rail is still coming up and its outputs are low. The settle bench read SETTLE's end at
  3.4 ns (co-simulated chain at tt); it now takes SETTLE's last fall. The dip itself is not fixed:
  it opens the amplifier's settle switches and releases the ramps for that time, which the
  chain's settle rows absorb.
- **The chain benches failed in a clean clone whose folder had capitals** ("Unable to open input
  file" for the gate netlist): ngspice lowercases the strings of a .model line, d_cosim's path
  among them. The gate netlist is now copied into each run's folder, ngspice's working folder,
  under a lowercase name, and named without a path.
- **The power-down bench's operating point failed at slow_cold** in the sign-off run, with the
  drawn detector and the logic behind its switch. It now powers up from zero (uic) with PD high.
- **The 6 kHz reject run at tt failed its own measure** ("the record ends before the last period"):
  the transient's stop time was written with six digits, a little short of the record that the
  edges after the interferer are counted over. The stop is written with nine digits, and the edges
  after the interferer are counted over 99% of the 250 us (run of commit 01ee254; the 32 kHz run at
  -40 dBm in the same set gave no wake, two edges a period and none after it).

## Schematic drawings
- **A wire left out in a redraw.** The first wired bias drawing left MNDP's drain off the node d,
  and xschem named the node net1. The device-by-device comparison of the netlists before and after
  the redraw caught it, and the wire was drawn. No redraw was committed unless its netlist compared
  identical.

## Power-on deck

- **BIAS_OK followed the supply from 0.3 to 0.78 V in the first run**, before the reference had
  started, so the logic left reset for 4 us of the 10 us ramp; the reset came back at 0.78 V, before
  the supply was valid. Under uic the bias cell's operating-point hint (.nodeset, d = 0.9 V) started
  its node d at 0.145 V, and the inverter after d read that as a started reference at a low supply.
  The deck now starts d, vgp and vgn at zero (.ic), as a battery insertion does: BIAS_OK then stays
  low until 8.69 us (bias alone with the same ramp, hand runs: one rise at 10.2 us from zero, a rise at
  2.6 us with the hint). Not changed in the bias (not this deck's): BIAS_OK is only as good as the
  charge left on d.
- **The release of the preset stopped the transient** ("timestep too small"): through an ngspice
  switch with a smooth transition, at the release's first point (6 us); through pulls faded over
  1 us, during the fade (5.82 us). Pulls that fade in 10 ns pass, and WAKE falls 94 ns later.
- **The deck stops with "timestep too small" at a clock edge; not fixed.** At a clock edge after
  BIAS_OK rises, ngspice naming node pd, as the listening deck does (Simulation and Logic above): at
  10.74 us with 2 ns CLK edges (the first flop edge after BIAS_OK), 28.33 us with 20 ns and 24.43 us
  with 50 ns (signoff sim, poweron at tt). Hand runs, all with 2 ns edges: straps 10 mV inside the
  rails, 14.65 us; pivrel = 0.1, 10.74 us; gear of order one, or trtol = 1, each ran about ten
  minutes of one thread with no result and was stopped by hand. With 20 ns edges and trtol = 1 a
  hand run passed 28.33 us and ended its 32 us without a stop (812 s of one thread); the deck keeps
  both, and has not yet run its whole 150 us with them. Up to
  the stop at 28.33 us WAKE stayed below 1e-6 of the supply after 7.6 us, BIAS_OK rose at 8.69 us,
  the reset synchroniser released at 14.66 us and SETTLE was counting; the deck prints
  wake_after_powerup = 1 for a record cut short.
