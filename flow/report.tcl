set results $::env(RESULTS_DIR)
# one Liberty corner a session, with the committed SDC and the extracted parasitics
set corner  $::env(CORNER)
set library [dict get [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib] $corner]

read_db $results/6_final.odb
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$library
read_sdc $::env(ISOTOL_ROOT)/flow/isotol_logic.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# unconstrained endpoints and other gaps in the constraints go to the log
check_setup -verbose
report_checks -path_delay min -group_path_count 3
puts "slack_setup_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack_hold_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_violations_${corner} = [check_antennas]"
