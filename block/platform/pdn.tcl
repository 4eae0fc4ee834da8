# Supply grid: Metal1 rails on every row, fed from both ends by a core ring that holds the supply pins

source [file join $::env(EFTRACK_PLATFORM_BUILD) template.tcl]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Our cells run Metal2 to 0.275 um from a rail, nearer than M2.b allows to the Metal2 pad of a via
# on that rail, so no strap crosses the rows. The rails run out into the core margin instead, where a
# Metal2 and Metal3 ring joins them with one Via1 at each end.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal2 Metal3}
add_pdn_ring -grid {grid} -layers {Metal3 Metal2} -widths {1.0} -spacings {0.4} -core_offsets {0.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width [dict get $template rail_width] -followpins \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
add_pdn_connect -grid {grid} -layers {Metal2 Metal3}
