# Design, clock and parasitics of one case net

set design $env(UBTAU_DESIGN)

read_liberty $env(UBTAU_LIBERTY)
read_verilog $env(UBTAU_VERILOG)
link_design $design

# The period is given in ns before delays are switched to ps
create_clock -name clk -period 10 [get_ports clk]
set_cmd_units -time ps

read_spef $env(UBTAU_SPEF)

set net [get_nets $design]
set driver [get_pins -of_objects $net -filter "direction == output"]
set loads [get_pins -of_objects $net -filter "direction == input"]
puts "result driver [get_full_name $driver]"

# Values for the test are printed on lines that begin with "result"
proc report_pi_models { driver } {
  foreach edge { rise fall } {
    puts "result pi $edge [sta::find_pi_elmore $driver $edge max]"
  }
}

proc report_driver_arc { driver } {
  set clock_pin [get_pins -of_objects [get_cells -of_objects $driver] -filter "is_register_clock == 1"]
  set arc [get_timing_edges -from $clock_pin -to $driver]
  foreach edge { rise fall } {
    puts "result arc $edge [get_property $arc delay_max_$edge]"
  }
}
