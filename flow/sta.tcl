# Routed logic at both Liberty corners: the committed SDC read afresh onto the final layout and its extraction.
# Writes 'name corner value' lines to NBC_FIGURES, in s, W and um^2.

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(NBC_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]

set out [open $::env(NBC_FIGURES) w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $out "setup_slack_s $corner [sta::worst_slack_scene $scene max]"
  puts $out "hold_slack_s $corner [sta::worst_slack_scene $scene min]"
  # vectorless: the timer's default activity on every net, clocks at their own rate
  set total [lindex [sta::design_power $scene] 3]
  puts $out "power_w $corner $total"
}

# logic cells: without fillers, decaps, taps and tie cells
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE" } { continue }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts $out "cell_count all $cells"
puts $out "cell_area_um2 all [expr { $area / $dbu / $dbu }]"
set die [[ord::get_db_block] getDieArea]
puts $out "die_area_um2 all [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]"
close $out
