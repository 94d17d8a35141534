# SESSION
# Both corners are timed on the flow's one extraction, made with the platform's
# nominal rules.
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINTS AS READ
report_disabled_edges
check_setup -verbose
report_check_types -max_slew -max_capacitance -violators

# SLACK
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded
  puts "slack $corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts "slack $corner hold [format %.4f [worst_slack -corner $corner -min]]"
}

exit
