# Talrin routed timing, one corner

foreach name {TIMING_CORNER TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_OUT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "timing: $name is not set"
    exit 2
  }
}
set corner $::env(TIMING_CORNER)

# load one corner's Liberty, the routed design and its parasitics
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# check the constraints and record them as applied
puts "timing: checks"
check_setup -verbose
puts "timing: end of checks"
write_sdc -no_timestamp $::env(TIMING_OUT)/applied_$corner.sdc

# worst slacks and their paths
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4 > $::env(TIMING_OUT)/setup_$corner.rpt
report_checks -path_delay min -group_path_count 3 -digits 4 > $::env(TIMING_OUT)/hold_$corner.rpt

# list the clocks as timed, generated ones with their derived period
puts "timing: clocks"
foreach clock [all_clocks] {
  puts "clock [get_full_name $clock] period [get_property $clock period]"
}
puts "timing: end of clocks"
puts "timing: done"
