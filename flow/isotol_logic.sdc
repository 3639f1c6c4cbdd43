# CLOCKS
# CLK (256 kHz) reaches the flops through the NOR2 clock gate, so they take its falling edge.
create_clock -name clk -period 3906.25 [get_ports CLK]
# COMP clocks the two edge toggles. Its fastest toggling is taken as 1 MHz, above any envelope.
create_clock -name comp -period 1000 [get_ports COMP]
# COMP is asynchronous to CLK: the toggles are read through two-flop synchronisers on CLK, and
# their clear comes from the CLK state flops.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks comp]
set_clock_uncertainty -setup 1.0 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs  [get_ports {PD BIAS_OK THR0 THR1 THR2 THR3 TRIM FIRE_S FIRE_L}]
set outputs [get_ports {WAKE SETTLE DLY_RST}]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {CLK COMP PD BIAS_OK THR0 THR1 THR2 THR3 TRIM FIRE_S FIRE_L}]
set_load 0.01 $outputs
set_input_delay  -clock clk -max 781.0 $inputs
set_input_delay  -clock clk -min 0.0   $inputs
set_output_delay -clock clk -max 781.0 $outputs
set_output_delay -clock clk -min 0.0   $outputs
# These inputs have no hold: FIRE_S, FIRE_L and the release of PD and BIAS_OK pass two-flop
# synchronisers; THR and TRIM are set by the host and held while the logic runs.
set_false_path -hold -from $inputs

set_max_fanout 8 [current_design]
