# Well taps and row ends

source [file join $::env(EFTRACK_PLATFORM_BUILD) template.tcl]
set tap [dict get $template tap_cell]

# tapcell puts its first tap one distance into the row and alternates rows, so it gets half the
# template's spacing. The tap is also the end cap, so every row starts and ends with a tie.
tapcell \
  -distance [expr { [dict get $template tap_spacing_max] / 2.0 }] \
  -tapcell_master $tap \
  -endcap_master $tap \
  -tap_prefix TAP_ \
  -endcap_prefix ENDCAP_
