set netlist_in $::env(FLOW_WORK)/isotol_logic.v
set spice_out  $::env(FLOW_WORK)/isotol_logic.spice
set work       $::env(FLOW_WORK)
source $::env(ISOTOL_ROOT)/rtl/spice.tcl
