# Wire and via parasitics of the kit's platform, which has the same metal stack
source [file join $::env(EFTRACK_PLATFORM_BUILD) setRC.tcl]
