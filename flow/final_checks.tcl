# ROUTED DESIGN
read_db $::env(FINAL_ODB)
define_corners slow fast hot
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner hot $::env(HOT_LIB)
read_sdc $::env(SDC_PATH)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# SLACK AT THE SLOW AND FAST CORNERS
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -corner $corner -min]]"
}
report_checks -path_delay max -corner slow -format end -group_path_count 3
report_checks -path_delay min -corner fast -format end -group_path_count 3

# LEAKAGE AT THE HOT CORNER
report_power -corner hot -digits 6

# ANTENNAS AND CELLS
set antenna_nets [check_antennas]
puts "antenna_violations = $antenna_nets"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![regexp {__(fill|tapvpwrvgnd|decap)} [[$inst getMaster] getName]]} {
    incr cells
  }
}
puts "cells = $cells"
