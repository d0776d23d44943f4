# The pi and Elmore delays of a reduced SPEF as OpenSTA holds them

source [file join [file dirname [info script]] net_setup.tcl]

report_checks -through $driver -digits 4

# OpenSTA 3.1 files a reduced pi under rise only. The fall pi prints empty
# and the fall arc is timed with the load pins' capacitance alone.
report_pi_models $driver
foreach load $loads {
  puts "result elmore [get_full_name $load] [sta::find_elmore $driver $load rise max]"
}
report_driver_arc $driver
