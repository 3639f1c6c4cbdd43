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
