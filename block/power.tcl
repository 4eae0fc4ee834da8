# Power of a finished block at one corner, and the static IR drop on each supply at that power

source [file join [file dirname [info script]] read_run.tcl]

# Each input toggles in 10% of the 4.0 ns cycles of the virtual clock, which is also OpenSTA's default.
set_power_activity -input -activity 0.1 -duty 0.5

report_power -format json -digits 6 > $::env(BLOCK_POWER_JSON)

foreach {net voltage} $::env(BLOCK_SUPPLIES) {
  set_pdnsim_net_voltage -net $net -voltage $voltage
  analyze_power_grid -net $net
}
