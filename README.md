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
| envdet | xschem/envdet.sch, layout/draw.py | subthreshold common-source square-law detector with a matched replica, two poles, a clamp amplifier on the limiter, a PD switch on its loads; drawn |
| bbamp | xschem/bbamp.sch, layout/draw.py | capacitive-feedback two-stage Miller amplifier, gain 5, fast settle; drawn |
| comp | xschem/comp.sch | continuous-time comparator with hysteresis against VAMP low-passed (200 us), four-stage output buffer |
| delay_cell | xschem/delay_cell.sch | ramp on cap_cmim from IREF/10 against IREF through rhigh, 5-bit trim of the threshold |
| logic_power | xschem/logic_power.sch | the logic's supply switch, WAKE held low and SETTLE, DLY_RST high in power-down |
| isotol_logic | rtl/isotol_logic.sv, flow/ | synchronisers, polarity latch, window decision, consecutive counter, SETTLE, trim mode; through OpenROAD |
| isotol_core, isotol | spice/ | the levels above, in SPICE |
| model | model/isotol_model.sv | real-number model of the chain around the same RTL (doc/model.md) |

The datasheet is doc/datasheet.md. The comparator, the logic's switch and the delay cell were
redrawn with wires from their earlier grid schematics by the placement scripts in xschem/draw/
(run once, reading the grid versions extracted from the history into build/gen/); the schematics
are the sources and are edited in xschem. bias, envdet and bbamp are still grids of devices.

## Results

Figures from the sign-off run of commit 7ddd5e2 on a clean clone (`bash .ci/run`, 8 cores, 2026-12-21;
the records of the pd, iq and settle benches were shortened after it),
all on the schematics (no layout is extracted yet); "not measured" rows are on signoff/pending with
their reasons. The model column is empty: the real-number model is not built yet.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| listen_current (uA) | <= 12 | 7.72 | - | - | iq |
| powerdown_current (nA) | <= 300 | 18.2 | 1.04 | **878** (pending) | pd |
| settle_time (us) | <= 300 | 137.5 | no figure (pending) | 133.6 | settle |
| wake_time (periods) | <= 4 | 3.19 | no figure (pending) | 3.19 | wake |
| function_typical (periods) | <= 4 | 3.19 | - | - | wake |
| sensitivity_46dbm, stretch (periods) | <= 4 | 3.25 | - | - | wake |
| window_low_edge (kHz) | 6 to 13 | 8.57-9.19 | no figure (pending) | no figure (pending) | window |
| window_high_edge (kHz) | 15 to 32 | 19.75-23.36 | no figure (pending) | no figure (pending) | window |
| quiet_typical, quiet (wakes) | 0 | not measured (pending) | not measured | not measured | reject |
| comp_hysteresis (sigma of offset / hysteresis, 30 samples) | <= 0.2 | 0.035 | 0.039 | 0.034 | comp |
| amp_stability (deg, smaller state, worst sample) | >= 45 | 76.1 | 86.2 | 63.4 | amp |
| bias_startup (ratio) | >= 0.95 | 1.000 | 1.000 | 1.000 | startup |
| logic_bench (failures) | 0 | 0 (RTL and gates) | - | - | logic (Icarus) |
| model_agreement (dB) | <= 1.5 | not built (pending) | - | - | model |

Other figures of the same run (schematic): rectified detector current at -40 dBm and 5.8 GHz 223 nA
at tt (298 nA with the quasi-static model), 204 nA at slow_cold, 234 nA at fast_hot, reached by a
2 MHz carrier of 409, 254 and 748 mV at RFIN in six runs each; trim codes 11, 2 and 28 (tt,
slow_cold, fast_hot); injected detector noise 202, 174 and 218 uV rms (0.5-60 kHz, from .noise);
comparator hysteresis 22.1, 19.4 and 22.5 mV (mean of 30 samples); reference current 100, 56 and
193 nA, BIAS_OK 3.5, 7.5 and 2.0 us after PD's release; amplifier gain 14.1 dB, high-pass corner
1.04 kHz and 1.88 uA at tt.

## Use

Two commands do all the set-up. The main job builds everything from source (xschem netlists, Yosys
synthesis of the logic) and runs the whole chain on schematics at typical, printing the wake time in
pattern periods (about 80 minutes on one thread):

    make chain

The tests (pytest for the project's measurement code, and the logic's self-checking Icarus bench on the
RTL and on the synthesised gates) run with:

    make test

The project needs the sign-off command `signoff`, with ngspice, xschem, Yosys, Icarus Verilog and
Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs the Python packages). Only a run
of `signoff run signoff/isotol.toml` whose last line is SIGNOFF PASS is signed off; `make signoff` runs
it. Rows not met yet, and parts not built yet, are listed in signoff/pending, which CI prints.

## Simulation time

Measured in the same run, each chain run on one thread with seven others beside it on 8 cores
(DR8). The logic's 1152 transistors are three quarters of the chain's devices; the chain at tt takes 89 ms a step
(wake run: 52,600 steps, 4,688 s of CPU for 538 us, 8.7 s a simulated microsecond), 26 times the
plan's 3-minute cap for a wake run. Other runs: settle (400 us) 48 min of CPU, window (one run, 532 us)
66 min, listening current (262 us) 37 min. A reject record of at least 1150 us would take over two
hours, against DR8's 5-minute cap: the reject runs are given that cap and stop at it, so the quiet
rows are not measured (signoff/pending). The sign-off's spec check took 117 minutes of wall time
on 8 cores in this run (about 122 for the whole `.ci/run`, with other simulations beside it), an
estimated 650 thread-minutes (the sum of its runs' times) against DR8's 200; the last wake run (-46 dBm, 83 min) starts only once the
comparator's 90 mismatch samples are done. On 2 cores it would not fit CI's two hours. After this
run the pd, iq and settle records were shortened and the wake record ends at 4.25 periods.

## Folders

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the levels above the leaf cells |
| rtl/ | the logic, its synthesis script and its testbench |
| benches/ | ngspice decks and the command benches (RF calibration, trim search, chain runs) |
| signoff/ | sign-off configuration, the locked limits and corners, the pending list |
| tests/ | tests of the measurement code (cases/, fixtures/) and planted faults (faults/) |
| doc/ | design review, review state, design failures |
