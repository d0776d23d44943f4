# OpenSTA's own reduction of a detailed SPEF

source [file join [file dirname [info script]] net_setup.tcl]

# The pi models exist only after delay calculation has reduced the net
report_checks -through $driver -digits 4

report_pi_models $driver
report_driver_arc $driver
