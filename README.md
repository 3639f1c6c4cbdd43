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

Figures of this release (commit named in each run's folder, 2026-12-21), all schematic except the
detector and the amplifier, whose extracted layouts are simulated; chain rows with the logic
co-simulated (d_cosim), the listening and power-down rows with the routed logic on transistors.
The chain rows (settle, wake, window, reject) come from `signoff sim signoff/isotol.toml settle wake
window reject -j 8` on a clean clone of the final commit; the other rows from the sign-off run
(`bash .ci/run`) of the same clone's parent commit, whose chain benches failed on a path that
ngspice lowercased (fixed since, doc/failures.md). Rows not met, and parts not built, are on
signoff/pending with their reasons. The datasheet (doc/datasheet.md) gives min, typical and max
over the corners and the curves.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
@@TABLE@@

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
with PD high and release PD at 10 us. With the standard cells in the matrix a chain run costs
8 to 15 times the CPU and ngspice's Newton solution turns to NaN at clock edges at slow_cold and
fast_hot (doc/failures.md, Simulation). The listening-current and power-down benches keep the
routed logic on transistors. The specification words the settle and wake rows with the rest of
the macro on transistors; `make chain-transistors` runs them so at tt (figures below).

The detector and the amplifier are drawn (layout/draw.py, the kit's PCells) and the chain
simulates their extracted netlists (capacitance only): the detector's is Magic's with its
parallel fingers merged (layout/merge.py), the amplifier's is signoff's own. The rest (bias,
comparator, delay cells, the logic's switch) is simulated from its schematic with estimated wire
loads. At -20 dBm the 2 MHz carrier that gives the 5.8 GHz run's rectified current (averaged over
the carrier's first period, with the detector's drain held by its capacitor as at 5.8 GHz) is
3.6 V at RFIN: overload is simulated through that substitute.

## Simulation time

@@SIMTIME@@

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
