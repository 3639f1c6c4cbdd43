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
| envdet | xschem/envdet.sch | subthreshold common-source square-law detector with a matched replica, two poles, a limiter |
| bbamp | xschem/bbamp.sch | capacitive-feedback two-stage Miller amplifier, gain 5, fast settle |
| comp | xschem/comp.sch | continuous-time comparator with hysteresis against VAMP low-passed (200 us) |
| delay_cell | xschem/delay_cell.sch | ramp on cap_cmim from IREF/10 against IREF through rhigh, 5-bit trim of the threshold |
| isotol_logic | rtl/isotol_logic.sv | synchronisers, polarity latch, window decision, consecutive counter, SETTLE, trim mode |
| isotol_core, isotol | spice/ | the levels above, in SPICE |

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up. The main job builds everything from source (xschem netlists, Yosys
synthesis of the logic) and runs the whole chain on schematics at typical, printing the wake time in
pattern periods (about an hour on one thread):

    make chain

The tests (pytest for the project's measurement code, and the logic's self-checking Icarus bench on the
RTL and on the synthesised gates) run with:

    make test

The project needs the sign-off command `signoff`, with ngspice, xschem, Yosys, Icarus Verilog and
Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs the Python packages). Only a run
of `signoff run signoff/isotol.toml` whose last line is SIGNOFF PASS is signed off; `make signoff` runs
it. Rows not met yet, and parts not built yet, are listed in signoff/pending, which CI prints.

## Simulation time

SIMULATION_TIME

## Folders

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the levels above the leaf cells |
| rtl/ | the logic, its synthesis script and its testbench |
| benches/ | ngspice decks and the command benches (RF calibration, trim search, chain runs) |
| signoff/ | sign-off configuration, the locked limits and corners, the pending list |
| tests/ | tests of the measurement code (cases/, fixtures/) and planted faults (faults/) |
| doc/, docs/ | design review, review state, design failures |
