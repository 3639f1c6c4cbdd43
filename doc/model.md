# Real-number model of the chain

The model (model/isotol_model.sv) is the chain from the carrier at RFIN to WAKE in SystemVerilog. The
analog blocks are real-valued and sampled at a fixed step, and each pole is stepped by its exponential,
so the step only has to resolve the envelope (100 ns in the agreement run, 1 us in the long record).
The logic is the RTL itself, rtl/isotol_logic.sv, instantiated with the kit's cell models. Every
parameter comes from block runs at the corner, made by the model bench (benches/model.py) in the same
run on the netlists that signoff gives it (in the sign-off configuration the detector and the amplifier
extracted from their layouts, the other blocks schematics), and reaches Icarus as a generated include of module parameters.

## Equations

| block | model | parameters and the run that gives them |
|---|---|---|
| detector | i = K a^2 (1 + (a/a_k)^2)^((s-2)/2), a the 2 MHz carrier amplitude | a staircase of six settled carrier levels, -6 to +24 dB around the -40 dBm carrier, each drain step read back through the load curve |
| drain node | C_D dv/dt = i - G_L v - G_C u - K_C u^2, u = W ln(1 + exp((v - V_C)/W)) | DC sweep of 0 to 40 uA drawn from the drain: R_L = 1/G_L below the clamp voltage V_C, the clamp's conductance G_C and its device's square law K_C above it, a knee of W = 1 mV (fixed); C_D from the slower of two poles fitted to the drain-to-VDET transimpedance |
| VDET | tau_2 dVDET/dt = v - VDET | the faster pole of the same fit |
| amplifier | Cf dw/dt = -Cin du/dt - i_f(w), VAMP = VREST + w within its limits | gain Cin/Cf and the band from the amplifier's AC response at 14 kHz and its -3 dB corners |
| feedback element | i_f(w) = (V_F Cf / tau) (1 - exp(-w/V_F)) | tau from the high-pass corner, V_F from the fall of a 0.2 V step at VAMP |
| output limits | beyond a limit INN follows the input and w moves 1/(G+1) as far | VAMP's extremes under large drain currents |
| comparator | trips at VREF_dyn + offset +- hysteresis/2, VREF_dyn = VAMP low-passed | DC sweeps with the reference held; the reference's AC corner |
| delay cells | t = t_0 (1 + code (span - 1)/31), k R C with R linear in the code | ramps at codes 0 and 31 at the corner's supply and temperature |
| bias | BIAS_OK rises t_ready after PD falls | a bias run with PD released through its pin |
| noise | white current into the drain, white voltage at the amplifier's input, seeded gaussian | .noise of VDET - VREP and of VAMP, 0.5-60 kHz, as in the chain benches (an estimate: ngspice has no noise in transient) |

SETTLE resets both plates of Cf (w = 0), precharges the comparator's reference to VAMP and parks COMP
low. COMP's edges are placed where the overdrive crossed its threshold, interpolated within the step.

The load law follows the detector's clamp amplifier: R_L up to the clamp voltage, then a knee of
W = 1 mV into the clamp's conductance, which grows with the clamp device's square law. The fit searches
V_C from 10 mV to the sweep's largest step, takes G_L, G_C and K_C (none negative) by least squares
on the step errors that their current errors make, and chooses by the worst step error of the law
inverted at every current of the sweep (model_load_error_mv, row model_load). It fails when V_C
lands on an end of its search, or when the clamp draws less than half of the sweep's largest current;
a step that levels off or dips once clamped is accepted. W is fixed, not fitted: a sharp knee would
drive a fitted width to the end of its search, and 1 mV fits the detector's sweeps within 0.26, 1.40
and 1.77 mV at tt, slow_cold and fast_hot (model bench runs of commit e70b3f6, extracted detector). Above V_C the clamp's conductance is up to a thousand times G_L, so the
model steps the drain with the load linearised where the step ends (three passes, the first from
below stopping at V_C). Linearised where it starts, as before, the first step from rest at 26 uA
reached 142 mV at the 100 ns step and 1.21 V at the record's 1 us, where the drain settles at 102 mV
(tt fit); with the three passes it reaches 102.6 mV.

The feedback element is why the amplifier is not a linear high-pass. It is a leakage across Cf, and
once VAMP is more than a few tens of mV above INN its pull saturates, so a burst's level hardly sags.
A linear high-pass with the same small-signal corner put the model 1.65 dB under the transistors.

## Agreement

The model bench runs the bias, detector, amplifier and comparator on transistors with the 14 kHz pattern
at -40 dBm (the 2 MHz carrier of the RF calibration, SETTLE from the bench), and the model with the
same stimulus and its noise off. The figure is the 14 kHz component of VAMP over the last three of
five periods. Runs of `signoff sim signoff/isotol.toml model --corner CORNER` on 2026-12-21 (branch
modelc), the detector and the amplifier extracted from their layouts, the other blocks on schematics:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| env_error_db (row model_agreement, <= 1.5 at tt) | 0.32 | 0.12 | 0.22 |
| model, transistors (mV) | 140.9, 135.8 | 172.7, 170.3 | 139.3, 135.9 |
| amp_gain_db (row model_amp_gain, 12.5 to 15.5) | 14.10 | 14.00 | 14.23 |
| detector poles (kHz) | 48.0, 426 | 30.1, 273 | 89.5, 697 |
| load at rest (kOhm) | 186.1 | 351.3 | 118.2 |
| amplifier band (kHz) | 1.06 to 181 | 0.64 to 108 | 2.00 to 297 |
| V_F (mV) | 34.9 | 28.6 | 43.2 |
| hysteresis (mV), reference tau (us) | 22.0, 210 | 18.8, 312 | 24.4, 126 |
| delays at code 0 (us), trim code | 24.0 and 68.8, 11 | 36.8 and 105.2, 2 | 14.3 and 41.0, 28 |
| noise, detector at VDET and amplifier at VAMP (uV rms) | 200, 304 | 172, 268 | 225, 342 |
| comparator edges in 1 s of silence (row model_silent_comp, 0) | 0 | 0 | 0 |
| CPU time of the bench (s, model_cpu_s) | 372 | 380 | 394 |

The transistor run powers the blocks up from zero with PD high, as the chain benches do, and PD's
and SETTLE's 5 ns falls are written with a vertex every 0.5 ns (doc/failures.md, Model). The runs
from rest leave out what reads COMP: the small-signal run has no inverter on COMP and the detector
law no comparator.

The plot doc/model_envelope.png shows both waveforms of the tt run (`make model-parameters` makes it,
with the parameter include that the logic bench uses, model/isotol_parameters.svh).

In overload the model is rougher. A one-off run of the same two transients at tt with the record's
-20 dBm carrier (3.75 V, parameters of the record run) gave the model's 14 kHz component 0.81 dB under
the transistors'. Both clip at the same upper limit, and the model's COMP edges fell within 1.5 us of
the transistors' in all five periods, but between bursts the transistors' VAMP sags further (325 mV
against 415 mV after five periods). This is not a row.

The bench then runs one second of the model in silence with its noise on and the threshold at 1, and
counts the comparator's edges (design review DR2, row model_silent_comp).

## Long record

`make record` runs 10 s of the model at tt with THR = 12 and a fixed seed: envelopes at -20 dBm whose
every period draws its own frequency, uniform from 5 to 50 kHz, at 50% duty. A wake-up is counted,
cleared by a 20 us PD pulse, and the record goes on. It takes seven to nine minutes of one thread
(three to four for the block runs, four to five for Icarus), more than a sign-off bench may take, so
it is not part of the sign-off run and the stretch row no_false_wake_record stays on the pending list.

The run of 2026-12-21 (`make record`, parameters from the schematic) drew 195,811 envelope periods,
the comparator rose 195,812 times, and there was no false wake. Its CPU time was 180 s for the block
runs and 243 s for Icarus; a second run gave the same counts in 217 s and 292 s. With the window at about 9 to 21 kHz, about 28% of the periods fall in it,
so twelve in a row are expected about 0.04 times in such a record.

## Logic bench

rtl/tb/isotol_model_tb.sv drives the logic through the chain model with the tt parameters and its
noise on: 13, 14 and 15 kHz at -40 dBm must wake within THR to THR + 1 periods (THR = 1, 3 and 15),
6 and 32 kHz must not (THR = 1 and 3), THR = 0 never wakes, PD asserted in mid-pattern clears WAKE at
once and the chain wakes again after SETTLE, and in TRIM mode WAKE is low for the long delay at the
trim code plus one clock. It runs on the RTL and on the gate netlist and prints `failures = N`.
