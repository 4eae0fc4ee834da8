# Power of a finished block at one corner, and the static IR drop on each supply at that power

source [file join [file dirname [info script]] read_run.tcl]

# Fill cells that stand at the row ends as end caps are placed cells, not fill.
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set row_ends 0
set row_end_area 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match ROW_END_* [$inst getName]] } {
    set master [$inst getMaster]
    incr row_ends
    set row_end_area [expr { $row_end_area + [$master getWidth] * [$master getHeight] }]
  }
}
puts "row ends: $row_ends [format %.4f [expr { $row_end_area / double($dbu) / $dbu }]]"

# Each input toggles in 10% of the 4.0 ns cycles of the virtual clock, which is also OpenSTA's default.
set_power_activity -input -activity 0.1 -duty 0.5

report_power -format json -digits 6 > $::env(BLOCK_POWER_JSON)

foreach {net voltage} $::env(BLOCK_SUPPLIES) {
  set_pdnsim_net_voltage -net $net -voltage $voltage
  analyze_power_grid -net $net
}
