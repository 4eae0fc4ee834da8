# block/power.tcl, then the power of every instance, where it meets each supply rail, and the ring's feeds

source [file join $::env(BLOCK_TCL_DIR) power.tcl]

report_power -instances [get_cells *] -format json -digits 9 > $::env(BLOCK_LOADS_JSON)

set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set box [$inst getBBox]
  set x [expr { ([$box xMin] + [$box xMax]) / 2.0 / $dbu }]
  set bottom [expr { [$box yMin] / double($dbu) }]
  set top [expr { [$box yMax] / double($dbu) }]
  # a flipped row has VDD at the bottom
  if { [$inst getOrient] in {MX R180} } {
    puts "load [$inst getName] $x VDD $bottom VSS $top"
  } else {
    puts "load [$inst getName] $x VDD $top VSS $bottom"
  }
}

# the sides of each net's ring, where its rails are fed
foreach net {VDD VSS} {
  foreach swire [[[ord::get_db_block] findNet $net] getSWires] {
    foreach wire [$swire getWires] {
      if { ![$wire isVia] && [[$wire getTechLayer] getName] == "Metal2"
           && [$wire getDY] > [$wire getDX] } {
        puts "feed $net [expr { ([$wire xMin] + [$wire xMax]) / 2.0 / $dbu }]"
      }
    }
  }
}
