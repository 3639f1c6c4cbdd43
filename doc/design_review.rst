Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and
the plan and worked concrete cases through it. A second round of cases, found by reading the plan
and the specification, followed once the first circuits existed. Each finding below was fixed in
the plan or the design; no limit was eased. The run that covers each one is named in the last
column, and doc/review.md gives its state after the latest run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Two high-passes in series overshoot after a -40 dBm burst, so COMP rests high, the first edge
       of the next pattern is lost and WAKE comes at 4.2 periods.
     - High
     - Fixed polarity through the chain, COMP parked low by SETTLE, and the logic latches the
       polarity of the first edge after silence and times periods between edges of that polarity.
     - Logic testbench cases "COMP resting high" and "pattern after an interferer"; settle bench
       figure comp_high_at_300us.
   * - DR2
     - A gate-bias resistor of 1-10 MOhm gives 4-7 mV rms at VAMP against +-10 mV of hysteresis, so
       the comparator chatters in silence; noiseless benches pass.
     - High
     - Gate bias through 50 kOhm from the replica gate, decoupled by cap_cmim; noise budget per
       source; seeded noise in the benches that judge quiet.
     - Settle, wake and reject benches inject the detector's noise (sized from .noise, printed as
       vdet_noise_uv).
   * - DR3
     - Gain x10 clips a slow_cold step, and pseudo-resistors move the high-pass corner to 15-50 kHz
       at 85 C.
     - High
     - Gain x5 about VREF of 0.45 V; DC feedback whose corner holds over temperature.
     - Amp bench figures gain_db, f_hp_khz, vamp_max and vamp_min at every corner.
   * - DR4
     - The 5.8 GHz calibration ran the quasi-static model, and square-law rescaling diverges at
       -20 dBm.
     - High
     - rfmode=1 on the detector and its replica; bracketing bisection on log amplitude to 0.2 dB;
       a bench that does not converge fails.
     - tests/test_rf_level.py (synthetic I0 law, +-6 dB starts, missing value); chain benches print
       both currents and the level reached.
   * - DR5
     - One 100 kHz pole passes the 2 MHz test carrier, and -20 dBm overloads the chain; a lost
       edge per 32 kHz period looks like a 62.5 us period.
     - High
     - Second pole in the detector, a limiter across the load, only PMOS diffusions on the
       amplifier's inputs.
     - Reject bench figures comp_edges_fewest and comp_edges_most at -20 dBm (row quiet_two_edges).
   * - DR6
     - No power-on reset with PD held low, and a start-up that fires only once.
     - High
     - Start-up that senses continuously; BIAS_OK from the reference resets the logic.
     - Startup bench (supply ramps and a dip).
   * - DR7
     - The running clock and standard-cell leakage exceed the power-down budget.
     - Medium
     - CLK through NOR2(CLK, PD); COMP, FIRE_S and FIRE_L driven low in power-down.
     - pd bench with the clock running at 50 ns edges, stopped high and stopped low.
   * - DR8
     - The simulation time of the whole run could not close.
     - Medium
     - Budget in thread-minutes, wake stops at WAKE, faults aimed at short benches.
     - Chain benches print chain_cpu_s; README records the whole run.
   * - DR9
     - Shorting Cf during SETTLE closes the amplifier at unity gain with 8 degrees of margin.
     - High
     - SETTLE never closes the amplifier at unity gain; pm_deg is the smaller of both states.
     - Amp bench pm_deg at every corner; settle bench figure vamp_settled_us.
   * - R2-1
     - Envelopes near 242 and 270 kHz toggle COMP at a rate that a 256 kHz sampler aliases to about
       14 kHz, so WAKE rises.
     - High
     - Each COMP edge toggles a flip-flop clocked by COMP itself, one for each polarity; the
       synchronised toggles count every edge, and two polarities in one clock are out of window.
     - Logic testbench cases at 242 and 270 kHz; row quiet_alias (reject bench at 242 and 270 kHz).
   * - R2-2
     - The window rests on a production trim that no pin can perform: FIRE_S and FIRE_L reach no
       pin, and a search through RFIN and WAKE resolves only a clock.
     - High
     - A TRIM pin: the ramps free-run and WAKE shows FIRE_L, so a tester times the long delay with
       its own timer; the shared trim search uses only this method.
     - Trim search in every window-judging bench (trim_code, trim_low_time_us); logic testbench
       trim case.
   * - R2-3
     - A 32 kHz interferer of five periods ends before three lost-pulse periods could wake the part,
       and before the comparator reference settles.
     - Medium
     - Every interferer lasts at least 830 us, and the run reports COMP edges per envelope period.
     - Reject bench; row quiet_two_edges.
   * - R3-1
     - With the standard cells in the matrix a chain time point costs 92 ms and clock edges add
       130-240 points each: 80 minutes of one thread for a wake run.
     - High
     - The chain runs (settle, wake, window, reject) simulate the logic's gate netlist in d_cosim
       (Icarus) with kit cells on transistors at its boundary; xtrtol 7, reltol 1e-3, chgtol 1e-16.
     - Every chain bench prints chain_cpu_s; README, table of CPU time by bench.
   * - R3-2
     - Chain runs stop at slow_cold and fast_hot with a NaN in the Newton solution at a clock edge.
     - High
     - As R3-1; the chain also powers up from zero with PD high (uic), which removes the operating
       point that failed at slow_cold; the host's pin offsets are gone.
     - settle, wake and window rows with figures at every corner.
   * - R3-3
     - PD grounds the detector's bias, so its loads leak 114 nA at fast_hot, and the logic leaks
       about 750 nA.
     - High
     - A PMOS switch opened by PD feeds the detector's loads and limiter; the logic has its own
       supply switch with its outputs held in power-down.
     - envdet pd bench (signoff/envdet.toml); pd bench at every corner (powerdown_current).
   * - R3-4
     - The amplifier and comparator benches used an ideal 100 nA; with the reference's 56-193 nA
       the high-pass corner and the overload recovery move.
     - Medium
     - Both benches take their bias from the bias cell; the amplifier's tail and output currents
       are 1.5 times larger for recovery at slow_cold.
     - amp bench rows amp_highpass (<= 2 kHz) and amp_recovery (<= 5 us) at every corner.
   * - R3-5
     - The limiter clamps near 0.3 V; a -20 dBm 32 kHz interferer at slow_cold merges two COMP
       pulses into a period inside the window.
     - High
     - A clamp amplifier drives the limiter, about 85 mV for 8 uA of extra detector current.
     - envdet clamp bench, row clamp_overload (signoff/envdet.toml); reject bench row
       quiet_two_edges at every corner.
   * - R3-6
     - The ramps idle at the rail in silence, and the first delays after silence are early.
     - Low
     - In SILENT the logic restarts the ramps on each synchronised FIRE_L.
     - Logic testbench case for a period after silence; window bench probes.
   * - R3-7
     - COMP rises in 5.7 ns at slow_cold against the slow Liberty's 2.51 ns clock transition.
     - Medium
     - Four inverters after the comparator's latch, each about twice the last.
     - comp_edge bench, row comp_edge (<= 2.5 ns) at every corner and at twelve crossings.
   * - R3-8, R3-14
     - BIAS_OK stays high in a 0.6 V dip at ff, 1.32 V, -20 C.
     - Medium
     - Three attempts at a trip point that holds over corners, recorded in doc/failures.md; none
       kept (each broke the start-up or the operating point elsewhere).
     - startup bench rows bias_ok_dip and bias_ok_clean at -20 and 85 C at every corner (open on
       signoff/pending).
   * - R3-9
     - A new user's make test stopped at a missing pytest, and the main job took 80 minutes.
     - Medium
     - The Makefile installs pytest and matplotlib into build/venv; the main job runs the fast
       chain.
     - .ci/run calls make test with an empty HOME.
   * - R3-10
     - The delay cell's bench pinned 27 C and was in no configuration.
     - Low
     - No .temp line; the bench is in the configuration at every corner.
     - delay bench rows delay_reset and delay_powerdown.
   * - R3-11
     - The specification words the settle and wake rows with the rest of the macro on transistors.
     - Medium
     - CI judges them with the co-simulated gate netlist; make chain-transistors reruns them at tt
       with the logic on transistors, and its result is recorded in the README.
     - README, transistor-logic runs.
   * - R3-12
     - A start-up bench with the logic on transistors at every corner cannot run.
     - Medium
     - The start-up bench stays bias-only at every corner; a power-on deck at tt holds the bias
       and the logic on transistors.
     - startup rows at every corner; poweron bench at tt.
   * - R3-13
     - A 150 thread-minute budget does not close.
     - Medium
     - 250 thread-minutes; CPU time of each bench in the README.
     - README, table of CPU time by bench.
   * - R3-15
     - The 270 kHz alias run stopped at the detector drain.
     - Medium
     - The clamp amplifier of R3-5 keeps the drain out of deep overload.
     - Row quiet_alias at 270 kHz.
   * - R3-16
     - After a 6 kHz -20 dBm interferer at fast_hot, COMP rises with no RF 204 us later.
     - Medium
     - The clamp of R3-5 keeps VAMP off the rail.
     - Reject bench figure comp_edges_after, row quiet_after (250 us of record after the
       interferer) at every corner.
   * - X-1
     - Crossed corners: slow and hot at low supply, fast and cold at high supply, fast and hot at
       low supply, sf and fs at both ends, resistors against capacitors, passives against
       transistors (twelve corners, block benches only).
     - Check
     - BIAS_OK at ff, -20 C (R3-8) is the one case that failed; the amplifier's margin, high-pass
       corner and recovery, the comparator's hysteresis and edge, the reference's start-up and the
       delay cell's reset and power-down held at all twelve.
     - Run outside CI once (signoff sim on a scratch configuration of the twelve corners); figures
       in doc/review.md.

Review of the release's changes
-------------------------------

This round reviewed the changes of this release (the detector's clamp amplifier and load switch, the
logic's power switch and reset, the comparator's output inverters, the amplifier's currents, the
co-simulated chain benches and the model's fit) by reading the netlists, the RTL and the benches,
and by hand runs in ngspice at tt, slow_cold and fast_hot with the kit's corner models: DC sweeps
and transients of the bias cell, the extracted detector and amplifier and the comparator's schematic
(driven by the 2 MHz carrier or by currents drawn from the drain), the calibration's own 5.8 GHz run
(rf_current in benches/rf_level.py) at -40 and -20 dBm, and a PD-release deck of the routed logic on
transistors behind its switch. No chain bench (settle, wake, window, reject) and no sign-off run was
rerun, and the cases worked without a fault were PD's release with CLK stopped high and stopped low
(WAKE stays low, and SETTLE and DLY_RST dip for 4.2 ns, as the Design failures notes record), COMP
edges within one clock of DLY_RST, the bridges' thresholds behind the boundary cells, and the
clamp's linearity at -40 dBm.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - The clamp runs out of headroom at slow_cold at the real -20 dBm current, and VAMP reaches the
       rail. The 5.8 GHz run gives 27.8 uA of rectified current at -20 dBm at slow_cold (25.7 uA at
       tt, 23.8 uA at fast_hot), not the 8 uA that clamp_overload tests. A DC sweep of the extracted
       detector fed by the bias cell puts VREP - VDET at 111.8 mV for 8 uA, 145.8 mV for 28 uA and
       161.6 mV for 40 uA at slow_cold, with the clamp amplifier's output at 1.014 V against 1.019 V
       on VDDS. In a transient with 27.8 uA pulses at 32 kHz drawn from the drain, each burst peaks
       at 154-156 mV, and VAMP reaches 1.085 V on a 1.08 V supply (0.944 V at tt with 25.7 uA), and
       with the chain's 2 MHz carrier instead the bursts reach 171 mV and VAMP 1.090 V. Five times
       146 mV above VREF (0.405 V) needs 1.135 V. The amp bench's recovery uses a 100 mV step.
     - High
     - Gate drive for the clamp device that does not depend on headroom above VDDS, for example a
       PMOS clamp from VDDS to D whose gate the amplifier pulls down, or the amplifier's mirror on
       VDD with a wider follower. At slow_cold the step must stay below (1.08 - 0.405 - 0.1)/5 =
       115 mV at the -20 dBm current.
     - envdet clamp bench at the corner's -20 dBm current (its own rf_current run) with
       clamp_overload there at every corner; the amp bench's recovery with the step that the clamp
       gives at the corner; VAMP's maximum in the -20 dBm reject runs printed as a row.
       Acted on at the detector: a PMOS clamp that the amplifier pulls down, row clamp_20dbm (86.8,
       73.4 and 105.2 mV at 28 uA; signoff run of signoff/envdet.toml, commit 0edf53b). Row
       vamp_headroom (signoff sim reject, commit d3764a0): VAMP still reaches the rail at slow_cold,
       as its mean climbs through the interferer (R4-2); open.
   * - R4-2
     - After a -20 dBm interferer the comparator's reference sits far above VAMP, and the next
       -40 dBm pattern loses its first bursts at slow_cold. Transient of the bias, the extracted
       detector and amplifier and the comparator (kit buffer load), with the 5.8 GHz run's rectified
       currents drawn from the drain in place of the carrier: 27 periods of 32 kHz at 27.8 uA from
       145 us after release, 100 us of silence, then the 14 kHz pattern at 211 nA. During the
       interferer VAMP's mean rises from its rest of 0.399 V to 0.770 V (0.447 to 0.669 V at tt),
       since the feedback element's pull saturates above VREF, and the reference follows it to
       0.746 V. At the pattern's start VAMP - REF is -294 mV, the first burst reaches only -42 mV,
       and COMP first rises 2.35 periods into the pattern, then at 3.24, 4.19 and 5.17 periods, so
       WAKE at THR = 3 comes near 5.3 periods. At tt and fast_hot the first rise comes at 0.18 and
       0.10 periods, 20 and 23 mV over the reference against a hysteresis of about 22 mV. The same
       sequence with the chain's 2 MHz carrier (2.894 and 0.277 V) gives the first rise at
       0.28 periods, 28 mV over the reference, because that carrier drives the detector 2.5 dB
       harder (R4-6).
     - Medium
     - Keep VAMP's mean at its rest through a strong interferer, so that the reference is not
       pumped: R4-1, and a feedback element whose pull does not saturate above VREF; or bound the
       reference to a window about VREF.
     - A short bench of the same four blocks with the drain currents above at every corner, printing
       the first COMP rise in pattern periods (row at most 0.5); a wake run after a -20 dBm
       interferer at slow_cold, WAKE within four periods.
   * - R4-3
     - The committed model parameters describe a limiter near 0.3 V, as R3-5 found before the clamp
       amplifier. With LOAD_CONDUCTANCE 6.27 uS, LIMITER_CURRENT 1.0 nA and LIMITER_VOLTAGE 35.9 mV
       the model's drain step is 228 mV at 2 uA, 313 mV at 8 uA and 361 mV at the -20 dBm 25.7 uA,
       where the detector's schematic gives 98.4 and 100.3 mV at 2 and 8 uA (DC sweep at tt). The
       logic bench around the model and the model note's envelope plot use these parameters. At
       -40 dBm both give 35 mV, so the logic bench's cases are not moved.
     - Low
     - Rerun make model-parameters on the current detector.
     - The parameter include names the detector netlist that it was fitted on, and the logic bench
       fails when that differs from the one built.
   * - R4-4
     - The model's load law cannot follow the clamp amplifier, and its fit ends at a search bound
       without a flag. fit_load on the model bench's own sweep of the extracted detector (0 to
       80 uA) returns LIMITER_VOLTAGE = 5 mV at tt and fast_hot, the lower end of its search, and
       worst step errors of 14.7, 34.1 and 15.8 mV at tt, slow_cold and fast_hot. At slow_cold the
       model puts 145 mV at 8 uA and 171 mV at 26 uA, where the transistors give 112 and 143 mV. No
       row bounds model_load_error_mv.
     - Low
     - A load law with a knee (R_L below the clamp level, a fitted steep conductance above it), and
       a fit that fails at a search bound.
     - Fixed: i = G_L v + G_C u + K_C u^2, u = W ln(1 + exp((v - V_C)/W)), a fixed 1 mV knee; the
       fit fails at an end of the clamp voltage's search and accepts a flat top. Row model_load
       (model_load_error_mv at most 5 mV, model bench at every corner); tests/test_model_fit.py
       cases for the clamp-shaped curve (1.9 mV), the detector's sweeps, a flat top and a bound.
       signoff sim model at the three corners on commit e70b3f6: 0.26, 1.40 and 1.77 mV at tt,
       slow_cold and fast_hot (extracted detector and amplifier).
   * - R4-5
     - No window probe follows a silence, though R3-6 names the window bench's probes. The bench's
       first COMP edge comes 160 us after release, 19-26 us after SETTLE's end (133.6-141.4 us),
       before FIRE_L has fired once, so no ramp has restarted in silence when the accepted probes
       are timed. The 6 kHz probe does pass through SILENT, but its closing edge is a first edge and
       the last probe.
     - Low
     - A probe after 1 ms of silence: a first edge, then one 15 kHz period, judged by the counter.
     - Window bench probe after silence, counted in probe_misses.
   * - R4-6
     - The 2 MHz carrier drives the detector harder than the 5.8 GHz run that it is calibrated to.
       The calibration matches the detector's ground current over the carrier's first period, but at
       2 MHz the rectified current still grows after it: at the -40 dBm amplitude (408.7 mV at tt,
       277.1 mV at slow_cold) the first period averages 217.8 and 209.7 nA and the second 234.6 and
       238.7 nA. Held on, the carrier settles VREP - VDET at 43.1 mV (tt) and 57.6 mV (slow_cold),
       where the 5.8 GHz currents (230 and 211 nA) drawn from the drain as DC give 35.5 and 49 mV:
       1.7 and 1.4 dB more drive, and 65.4 mV (2.5 dB) in the bursts of R4-2's run at slow_cold. The
       wake, sensitivity and reject runs and the model's detector law all take this drive.
     - Medium
     - Calibrate on the settled step: the 2 MHz amplitude whose settled VREP - VDET equals the
       5.8 GHz current times the detector's DC transimpedance from a current drawn at the drain (the
       model bench's sweep).
     - Fixed: the calibration matches the settled step where the load is linear, and the
       first-period current where the clamp conducts. Chain benches print dc_step_mv,
       settled_step_mv and drive_error_db; row drive_match (within 0.5 dB, wake bench at every
       corner); tests/test_rf_level.py cases for the interpolation and the linearity decision.
       signoff sim wake at the three corners on commit 3862896: drive_error_db within 0.01 dB.
   * - R4-7
     - The -46 dBm stretch row was claimed met on the wake run's one noise draw; its first falling
       COMP edge lies within the noise of the trip point.
     - Low
     - Documents say not met at tt.
     - signoff/pending, sensitivity_46dbm.
