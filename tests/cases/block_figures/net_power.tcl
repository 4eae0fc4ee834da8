# block/power.tcl, then the net and the power of the input buffer on one port

source [file join $::env(BLOCK_TCL_DIR) power.tcl]

set port_net [get_nets $::env(BLOCK_CHECK_PORT)]
set loads [get_pins -of_objects $port_net -filter "direction == input"]
if { [llength $loads] != 1 } {
  error "$::env(BLOCK_CHECK_PORT) drives [llength $loads] pins, not one buffer"
}
set buffer [get_cells -of_objects $loads]
set output [get_pins -of_objects $buffer -filter "direction == output"]
set net [get_nets -of_objects $output]

puts "check buffer [get_full_name $buffer] [get_property $buffer ref_name] net [get_full_name $net]"
report_net -digits 6 [get_full_name $net]
report_power -instances $buffer -format json -digits 6 > $::env(BLOCK_CHECK_JSON)
