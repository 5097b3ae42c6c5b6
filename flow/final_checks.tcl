# Final timing and antenna checks
set results $::env(FLOW_RESULTS)
set corners {slow fast}

# Load both corners and the final layout
define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

# Report the worst slack of each corner
# report_worst_slack has no corner option here and set_scene fails, so each
# corner is reported by path group and report_worst_slack gives the worst of
# both, which the reader compares.
foreach corner $corners {
  puts "corner $corner setup"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4
  puts "corner $corner hold"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4
}
puts "all corners"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Echo the derates of the final constraints
set sdc [open $results/6_final.sdc]
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_timing_derate*" $line]} {
    puts "final sdc: $line"
  }
}
close $sdc

# Check antennas on the final layout
check_antennas

# Count the cells other than fill
report_design_area
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "cells $cells"

# Count the channel inputs, four a bank
set raw_bits 0
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[string match {code_raw\[*\]} [$bterm getName]]} {
    incr raw_bits
  }
}
puts "code_raw bits $raw_bits"
