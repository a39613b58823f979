# Timing and checks of the routed dq_logic at one corner, for flow/run.py
read_liberty $::env(DQ_LIBERTY)
read_db $::env(DQ_ODB)

# parasitics
# The platform's extraction rules are nominal. Scale R and C towards the corner's own RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DQ_RCX)
adjust_rc -res_factor $::env(DQ_RC_SCALE) -cc_factor $::env(DQ_RC_SCALE) \
  -gndc_factor $::env(DQ_RC_SCALE)
set spef $::env(DQ_DIR)/dq_logic.spef
write_spef $spef
read_spef $spef

# The SDC's loads change the timing only once the SPEF is read again.
set ::clock_tree_built 1
source $::env(DQ_SDC)
read_spef $spef

report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(DQ_DIR)/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $::env(DQ_DIR)/hold.rpt
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# word8 from the deserialiser
set word_ports [get_ports {word8[*]}]
report_checks -from $word_ports -path_delay max -digits 3 > $::env(DQ_DIR)/word_setup.rpt
report_checks -from $word_ports -path_delay min -digits 3 > $::env(DQ_DIR)/word_hold.rpt
foreach {side name} {max word_setup_slack_ns min word_hold_slack_ns} {
  set ends [find_timing_paths -from $word_ports -path_delay $side -group_path_count 1]
  if {[llength $ends] != 1} { error "$name: [llength $ends] timed paths from word8" }
  puts "$name = [format %.4f [get_property [lindex $ends 0] slack]]"
}

# routing and size, read at one corner only
if {$::env(DQ_ROUTING)} {
  check_antennas -report_file $::env(DQ_DIR)/antennas.rpt

  set block [ord::get_db_block]
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }
  puts "unrouted_nets = $unrouted"

  set cells 0
  foreach inst [$block getInsts] {
    if {![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]]} { incr cells }
  }
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  puts "cells = $cells"
  puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
}
