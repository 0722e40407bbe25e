# Final timing at slow and fast

# Load both corners and the routed design
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Apply the 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract max RC for slow and min RC for fast
# The kit's calibre-derived rules are used for both, because the platform's own rules give a
# single nominal corner.
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
define_process_corner -ext_model_index 0 X
foreach {corner model} {slow max fast min} {
  set spef $::env(EXTRACT_DIR)/6_final_$corner.spef
  extract_parasitics -ext_model_file $rules.$model.calibre
  write_spef $spef
  read_spef -corner $corner $spef
}

# Look for unconstrained endpoints and missing delays
set setup_report $::env(EXTRACT_DIR)/check_setup.rpt
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock \
  -multiple_clock -loops -generated_clocks > $setup_report
set handle [open $setup_report]
set problems [string trim [read $handle]]
close $handle
puts "check_setup: [expr {$problems eq {} ? {clean} : $problems}]"

# Report the worst paths
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the slack at each corner
foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts "slack $corner setup [format %.4f $setup] hold [format %.4f $hold]"
}

# Print the cell count and area
set block [ord::get_db_block]
set logic 0
set total 0
foreach inst [$block getInsts] {
  incr total
  set type [[$inst getMaster] getType]
  if { $type ni {CORE_SPACER CORE_WELLTAP} } {
    incr logic
  }
}
puts "cells $logic without fill and taps, $total in all"
report_design_area
