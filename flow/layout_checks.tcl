# Routed layout checks

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb

# Check antennas on the final routes
check_antennas

# Count the placed cells apart from fillers
set cells 0
set fillers 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] eq "CORE_SPACER"} {
    incr fillers
  } else {
    incr cells
  }
}
puts "cells $cells"
puts "fillers $fillers"
report_design_area
