# Supply grid: Metal1 rails on every row, joined by TopMetal1 straps that are the block's supply pins

source [file join $::env(EFTRACK_PLATFORM_BUILD) template.tcl]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width [dict get $template rail_width] -followpins

# Our cells run Metal2 to 0.275 um from a rail, nearer than M2.b allows to the Metal2 pad of a via
# stack on that rail. The straps therefore lie over the two columns of end caps, which hold no Metal2:
# VDD over the left one and VSS over the right one, each reaching past the core by what it is wider.
# A strap's offset is that of its centre line.
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [ord::get_db_core]
set core_width [expr { ([$core xMax] - [$core xMin]) / double($dbu) }]
set cap_width [expr { [[[ord::get_db] findMaster [dict get $template tap_cell]] getWidth] / double($dbu) }]
set strap_width [expr { [[[ord::get_db_tech] findLayer TopMetal1] getWidth] / double($dbu) }]

add_pdn_stripe -grid {grid} -layer {TopMetal1} -nets {VDD} -width $strap_width -pitch $core_width \
  -offset [expr { $cap_width - $strap_width / 2 }] -number_of_straps 1 -allow_out_of_core
add_pdn_stripe -grid {grid} -layer {TopMetal1} -nets {VSS} -width $strap_width -pitch $core_width \
  -offset [expr { $core_width - $cap_width + $strap_width / 2 }] -number_of_straps 1 -allow_out_of_core
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
