# Well taps

source [file join $::env(EFTRACK_PLATFORM_BUILD) template.tcl]
set tap [dict get $template tap_cell]
set spacing [dict get $template tap_spacing_max]

# A row cell keeps its Activ only half of Act.b from its sides, which leaves too little NWell and pSD
# around it at the core's edge (NW.c, pSD.c). A fill cell at each end of every row carries both layers past it.
place_endcaps -left_edge $::env(EFTRACK_ROW_END) -right_edge $::env(EFTRACK_ROW_END) -prefix ROW_END_

set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set core [ord::get_db_core]
set core_width [expr { ([$core xMax] - [$core xMin]) / double($dbu) }]
set tap_width [expr { [[[ord::get_db] findMaster $tap] getWidth] / double($dbu) }]

# Flipped rows share their NWell and their substrate, so a row's taps tie the wells of the rows above
# and below it as well. place_tapcells puts its first tap one distance into the even rows and two into
# the odd ones, then one every two distances, so each shared well gets a tie every distance. Half the
# template's spacing keeps the row ends within LU.a. A core narrower than that gets one tap at the end
# of each even row rather than none, and one up to twice as wide gets a tap in its even rows only.
set distance [expr { min($spacing / 2.0, $core_width - $tap_width) }]
place_tapcells -master $tap -distance $distance
puts "Row taps one every [format %.2f $distance] um along each shared well"
