proc fail { message } {
  puts stderr "figures: $message"
  exit 1
}

# ROUTED DESIGN
set final $::env(RESULTS_DIR)/6_final.odb
foreach file [list $final $::env(SDC_FILE) $::env(RCX_RULES)] {
  if { ![file readable $file] } {
    fail "missing $file"
  }
}
read_db $final

# CORNERS
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# The project's SDC carries the derate.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(WORK_HOME)/fd_test_ctrl.spef
read_spef $::env(WORK_HOME)/fd_test_ctrl.spef

# SLACK
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
foreach slack [list $setup_slack $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    fail "no constrained path, worst slack $slack"
  }
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 \
  > $::env(WORK_HOME)/setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 \
  > $::env(WORK_HOME)/hold.rpt

# ROUTE VIOLATIONS
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" || [$category getSource] != "DRT" } {
  fail "6_final.odb holds no markers from the detailed router"
}
set violations [$category getMarkerCount]

puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
puts "route_violations = $violations"
