# Tri-state buses and the netlist's output buffers kept through the flow

# Read from our platform by path, so the kit run can use it as well.
source [file join [file dirname [file normalize [info script]]] .. platform tristate.tcl]

# Global placement removes every buffer before it buffers the ports again. The nets that the buf_2
# drive onto the outputs are marked dont_touch to keep them, so only the inputs are buffered by the flow.
# Marking the buffers themselves would also keep them off the supply nets in global_connect.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match out_buffer_* [$inst getName]] } {
    [[$inst findITerm X] getNet] setDoNotTouch 1
    incr kept
  }
}
puts "Marked the output nets of $kept buffers dont_touch"
