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

- **The 270 kHz reject run stopped before simulating**: its 1 us envelope edges do not fit a 3.7 us
  period. The edges are a tenth of the period for envelopes faster than 100 kHz.

## Simulation

- **The logic counted SETTLE wrong and raised WAKE with no COMP edge on transistors**, while the same
  gate netlist passed its Icarus bench. ngspice's default charge tolerance (1e-14 C) is ten times the
  charge of a standard-cell node, so gear stepped over a clock edge in one step of about 0.6 ns and some
  flops landed in the wrong state: SETTLE lasted 15-18 clocks instead of 32. Every transient with the
  logic on transistors now runs with chgtol = 1e-16 C (benches/macro.py, LOGIC_OPTIONS).
- **"Timestep too small" at a clock edge, at a node resting on a rail; not fixed.** PD, CLK, THR0, COMP,
  or the inner node of a buffer driving PD, after 15-130 us of a chain run with chgtol = 1e-15 C.
  Newton failed at every step size down to 1e-18 s. A NOR2 clock gate and four flops with PD held at
  0 V through 1 kOhm reproduce it; PD held at +-10 mV does not fail. The cause is not found. Attempts,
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
- **A toggle flop toggled twice on one COMP edge, so the chain never woke at tt.** The first chain run
  on transistors showed COMP at the 14 kHz pattern but no WAKE within 4.5 periods, and the window run
  read a 15 kHz period as rejected: the COMP-clocked rise toggle changed at both edges of one pulse,
  the logic saw two rising edges, and the second, in the restart clock, reloaded the counter. Six flops
  on their own reproduce it: with reltol = 1e-3 the two toggles changed 14 and 17 times on 9 pulses
  each, with reltol = 1e-4 (and with trtol = 1) once a pulse, as they should. The chain, window, listening
  and power-down runs use reltol = 1e-4 with chgtol = 1e-16 C, about twice the steps of the first run.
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
