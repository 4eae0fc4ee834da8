# Tri-state buses and the netlist's buffers kept through the flow

# Read from our platform by path, so the kit run can use it as well.
source [file join [file dirname [file normalize [info script]]] .. platform tristate.tcl]

# Global placement removes every buffer before it buffers the ports again. We keep the netlist's buffers
# (out_buffer_N in release 0.1, sel0_buffer and clear_buffer in release 0.2) by marking the nets they
# drive dont_touch.
# Marking the buffers themselves would also keep them off the supply nets in global_connect.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match *_buffer* [$inst getName]] } {
    [[$inst findITerm X] getNet] setDoNotTouch 1
    incr kept
  }
}
puts "Marked the output nets of $kept buffers dont_touch"
