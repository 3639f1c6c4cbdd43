# Review findings: tests and state

Each finding of the design review (doc/design_review.rst) is covered by the test or run below. The state
is that of the latest runs named here; a finding whose run has not passed yet stays open in
signoff/pending.

| id | test or run | state |
|---|---|---|
| DR1 | logic testbench cases "COMP resting high", "pattern after a 32 kHz burst" and "false edge 280 us before the pattern" (`make logic-test`, RTL and gate level); settle bench figure comp_high_at_300us (row settle_quiet_comp) | testbench passes (RTL and gates, 0 failures); settle runs at tt and fast_hot show COMP low and quiet after SETTLE; the slow_cold run stops early (signoff/pending) |
| DR2 | settle, wake and reject benches inject the detector's differential noise, sized by .noise over 0.5-60 kHz (figure vdet_noise_uv) | noise sizing runs at every corner (202, 174 and 218 uV rms at VDET at tt, slow_cold, fast_hot, schematic); the noise_over_hyst row of the plan is not built |
| DR3 | amp bench: gain_db, f_hp_khz, vamp_max, vamp_min at every corner | runs at every corner, see README |
| DR4 | tests/test_rf_level.py; chain benches print rf_current_na, rf_current_quasi_static_na, carrier_amplitude_mv and level_runs | tests pass; calibration converges at every corner in 6 runs (the 5.8 GHz run is lengthened at slow_cold) |
| DR5 | reject bench figures comp_edges_fewest and comp_edges_most (row quiet_two_edges), VDET ripple by hand | detector ripple 1.1 mV peak to peak at the -40 dBm level at tt (by hand); the reject runs stop at DR8's 5-minute cap, so the row is not measured (signoff/pending) |
| DR6 | startup bench: 10 us and 10 ms ramps, a dip to 0.6 V, PD release; iref_ratio and BIAS_OK checks | passes at every corner; the logic is not in this bench yet, so wake_after_powerup is not measured |
| DR7 | pd bench: clock running with 50 ns edges, stopped high, stopped low, each macro printed | 18 nA at tt and 1 nA at slow_cold; 878 nA at fast_hot, where the logic alone leaks about 750 nA: the row stays pending until the logic gets its power switch |
| DR8 | chain benches print chain_cpu_s; README, simulation time | over budget: a wake run takes about an hour on one thread, a reject run far longer; see README and signoff/pending |
| DR9 | amp bench pm_deg (smaller of the listening and SETTLE states) | passes at every corner |
| R2-1 | logic testbench cases at 242 and 270 kHz; row quiet_alias | testbench passes; the chain rows are not measured (reject runs stop at their cap) |
| R2-2 | trim search (benches/trim.py) in every window-judging bench; logic testbench trim case | trim runs (codes 11, 2 and 28 at tt, slow_cold, fast_hot) |
| R2-3 | reject bench: every interferer lasts at least 830 us; row quiet_two_edges | built; not measured (reject runs stop at their cap) |
