# The final layout timed at one corner with the flow's extraction, so no other corner's latency mixes in
set corner $::env(REDVANE_CORNER)
set libraries [dict create \
  slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_liberty [dict get $libraries $corner]
read_db $::env(REDVANE_RESULTS)/6_final.odb
read_spef $::env(REDVANE_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(REDVANE_SDC)
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
check_setup -verbose
puts "corner $corner"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
