* Isotol macro: analog core, the routed window logic and its power switch

.include isotol_core.spice
.include ../build/flow/isotol_logic.spice

.subckt isotol VDD VSS PD RFIN CLK THR0 THR1 THR2 THR3 TRIM WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 WAKE
xcore VDD VSS PD RFIN SETTLE DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 COMP FIRE_S FIRE_L BIAS_OK
+ isotol_core
* the logic on its own rail, off in power-down; WAKE is held low there, SETTLE and DLY_RST high
xlogic VDD_LOGIC VSS CLK PD BIAS_OK THR0 THR1 THR2 THR3 TRIM COMP FIRE_S FIRE_L LOGIC_WAKE LOGIC_SETTLE
+ LOGIC_DLY_RST isotol_logic
xpower VDD VSS PD LOGIC_WAKE LOGIC_SETTLE LOGIC_DLY_RST VDD_LOGIC WAKE SETTLE DLY_RST logic_power
.ends isotol
