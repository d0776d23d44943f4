# Load arrivals with ubtau's SDF over its reduced SPEF

source [file join [file dirname [info script]] net_setup.tcl]

read_sdf $env(UBTAU_SDF)

report_checks -through $driver -digits 6

# The clock is ideal, so drv/CLK rises at time 0 and each arrival is the
# IOPATH delay plus, at a load, its INTERCONNECT delay
foreach pin [concat $driver $loads] {
  foreach edge { rise fall } {
    puts "result arrival [get_full_name $pin] $edge [get_property $pin arrival_max_$edge]"
  }
}
