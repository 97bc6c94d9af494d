# LOAD
# One Liberty a session, so that no corner's clock latency leaks into another's.
read_db $::env(PETAL_RESULTS)/6_final.odb
read_liberty $::env(PETAL_LIB)

# The SDC sets loads, so the parasitics are read again after it.
set ::clock_tree_built 1
read_spef $::env(PETAL_RESULTS)/6_final.spef
source $::env(PETAL_FLOW)/petal_cal.sdc
read_spef $::env(PETAL_RESULTS)/6_final.spef

report_parasitic_annotation -report_unannotated
check_setup -verbose

# TIMING
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "figure setup [format %.4f [sta::worst_slack -max]]"
puts "figure hold [format %.4f [sta::worst_slack -min]]"

# POWER, ANTENNAS AND CELLS
# Only the typical corner's session gets the gate-level run's VCD.
if {[info exists ::env(PETAL_VCD)]} {
  read_vcd -scope $::env(PETAL_SCOPE) $::env(PETAL_VCD)
  report_activity_annotation
  report_power -digits 4

  check_antennas -report_file $::env(PETAL_ANTENNAS)

  set cells 0
  set area 0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
  }
  set micron [[ord::get_db_tech] getDbUnitsPerMicron]
  puts "figure cells $cells"
  puts "figure area [format %.2f [expr {$area / $micron / $micron}]]"
}
