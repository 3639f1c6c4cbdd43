# Review findings: tests and state

Each finding of the design review (doc/design_review.rst) is covered by the test or run below. The
state is that of the runs named in the README (sign-off run of this release: chain rows with the
logic co-simulated, the detector and amplifier extracted, the rest on schematics). A finding whose
run has not passed stays open in signoff/pending.

| id | test or run | state |
|---|---|---|
| DR1 | logic testbench cases "COMP resting high", "pattern after a 32 kHz burst", "false edge 280 us before the pattern"; settle bench figure comp_high_at_300us (row settle_quiet_comp) | testbench passes on the RTL, the synthesised and the routed netlists; see the README for the settle rows |
| DR2 | noise bench (row noise_over_hyst, .noise at VAMP over the hysteresis); settle, wake and reject benches inject the detector's noise; model row model_silent_comp | noise_over_hyst 0.045-0.046 at tt and slow_cold in the runs of this release (limit 0.1) |
| DR3 | amp bench: gain, high-pass corner, swing at every corner | see README |
| DR4 | tests/test_rf_level.py; chain benches print both detector currents and the level reached | tests pass; the carrier is averaged over its first period since this release |
| DR5 | reject bench comp_edges_fewest (row quiet_two_edges); envdet clamp bench | see README |
| DR6 | startup bench (ramps of 10 us and 10 ms, a 0.6 V dip, PD release) | iref_ratio 1.000 at every corner and twelve crossings; BIAS_OK misses the dip at ff, -20 C (R3-8) |
| DR7 | pd bench (clock running with 50 ns edges, stopped high, stopped low) | see README |
| DR8 | every chain bench prints chain_cpu_s; README, table of CPU time by bench | see README |
| DR9 | amp bench pm_deg (smaller of the listening and SETTLE states) | passes at every corner |
| R2-1 | logic testbench cases at 242 and 270 kHz; row quiet_alias | testbench passes; see README for the chain row |
| R2-2 | trim search in every window-judging bench; logic testbench trim case | trim codes 11, 2 and 28 at tt, slow_cold, fast_hot |
| R2-3 | reject bench, every interferer at least 830 us; row quiet_two_edges | see README |
| R3-1, R3-2 | chain benches co-simulate the logic and power up from zero; chain_cpu_s | settle, wake and window have figures at every corner |
| R3-3 | envdet pd bench (signoff/envdet.toml); pd bench | detector 0.014-1.05 nA in power-down; see README for the macro |
| R3-4 | amp bench rows amp_highpass and amp_recovery | 0.59-1.78 kHz and 0.94-4.78 us at the three corners (extracted bbamp, signoff sim amp on commit 6de6384) |
| R3-5 | envdet clamp bench, row clamp_overload; row quiet_two_edges | 41-111 mV for 8 uA of extra current at the three corners (extracted detector) |
| R3-6 | logic testbench case "silence" | passes |
| R3-7 | comp_edge bench, row comp_edge | 0.10-0.24 ns at the three corners, 0.10-0.21 ns at twelve crossings |
| R3-8, R3-14 | startup rows bias_ok_dip and bias_ok_clean at -20 and 85 C | open: fails at fast_hot, -20 C; three attempts in doc/failures.md |
| R3-9 | .ci/run calls make test with an empty HOME | make test builds its own virtual environment |
| R3-10 | delay bench rows delay_reset, delay_powerdown | pass at the three corners |
| R3-11 | make chain-transistors; README | settle at tt with the logic on transistors: 137.5 us; the wake run did not end within its 85 minutes on a loaded machine |
| R3-12 | startup rows at every corner; power-on deck at tt (row poweron_wake) | poweron_wake = 0 at tt: WAKE cleared 94 ns after the preset's release and stayed low to the end of the 40 us record (signoff sim poweron on commit 5c3983a) |
| R3-13 | README, table of CPU time by bench | see README |
| R3-15, R3-16 | rows quiet_alias and quiet_after | see README |
| X-1 | crossed corners, block benches, run once outside CI | only BIAS_OK at ff, -20 C failed |
| R4-1 | envdet clamp bench at the -20 dBm current (row clamp_20dbm); VAMP's headroom in the -20 dBm reject runs (row vamp_headroom) | detector fixed: 73-105 mV at 28 uA at the three corners (extracted, signoff run of signoff/envdet.toml on commit 0edf53b); chain open: VAMP within 13 mV of the 1.08 V supply at slow_cold, 32 kHz, and 11 mV over it at 6 kHz (signoff sim reject on commit d3764a0) |
| R4-2 | four-block bench: -20 dBm interferer, 100 us silence, -40 dBm pattern, first COMP rise; wake run after an interferer at slow_cold | open: first rise at 2.35 periods at slow_cold (block run) |
| R4-3 | parameter include names its detector netlist; logic bench checks it | parameters regenerated from the tt model-bench run of commit c2b3ced (after the PMOS clamp, settled-step carrier 363.2 mV); the check is open |
| R4-4 | tests/test_model_fit.py load-law cases (clamp-shaped curve, detector sweeps, flat top, search bound); row model_load | fixed: 0.41, 0.63 and 0.83 mV at tt, slow_cold and fast_hot over the 0-40 uA sweep (signoff sim model on commit c2b3ced, PMOS clamp) |
| R4-5 | window bench probe after 1 ms of silence | open |
| R4-6 | chain benches print settled and DC-equivalent -40 dBm steps; row drive_match within 0.5 dB | fixed: -0.003 to +0.010 dB at the three corners (signoff sim wake on commit 3862896) |
| R4-7 | README, datasheet and signoff/pending state the -46 dBm stretch row | not met at tt in most noise draws; 3.248 periods in the wake run's one draw (signoff/pending, sensitivity_46dbm) |
