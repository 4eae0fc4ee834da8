# Worst setup slack of a finished block at one corner

source [file join [file dirname [info script]] read_run.tcl]

set_cmd_units -time ns
report_worst_slack -max -digits 4
