source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# Set again here so that the figures carry the 5% derates whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
  puts "== setup $corner"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4
  puts "== hold $corner"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4
}

# ANTENNAS
puts "== antennas"
check_antennas
puts "== end"
