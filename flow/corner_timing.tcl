# Routed timing at one corner

foreach name {FLOW_LIBERTY FLOW_RESULTS FLOW_SDC FLOW_CORNER} {
  if {![info exists ::env($name)]} {
    puts stderr "$name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)

# Load the routed design with one corner's Liberty
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the constraints' gaps and the worst paths
puts "corner $::env(FLOW_CORNER)"
puts "liberty $::env(FLOW_LIBERTY)"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
