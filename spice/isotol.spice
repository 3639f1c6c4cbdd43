* Isotol macro: analog core and the window logic

.include isotol_core.spice
.include ../build/logic/isotol_logic.spice

.subckt isotol VDD VSS PD RFIN CLK THR0 THR1 THR2 THR3 TRIM WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 WAKE
xcore VDD VSS PD RFIN SETTLE DLY_RST WTRIM0 WTRIM1 WTRIM2 WTRIM3 WTRIM4 COMP FIRE_S FIRE_L BIAS_OK
+ isotol_core
xlogic VDD VSS CLK PD BIAS_OK THR0 THR1 THR2 THR3 TRIM COMP FIRE_S FIRE_L WAKE SETTLE DLY_RST
+ isotol_logic
.ends isotol
