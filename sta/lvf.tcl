# Delay calculation and the worst arrival of one gate, in one POCV mode

foreach name {OGIVE_LIBERTY OGIVE_VERILOG OGIVE_TOP OGIVE_OUTPUT OGIVE_FROM OGIVE_POCV_MODE
              OGIVE_SLEW OGIVE_LOAD} {
  if {![info exists env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

# OpenSTA 3.1.0 crashes when the mode changes after a timing update, so it is set first.
set sta_pocv_mode $env(OGIVE_POCV_MODE)

read_liberty $env(OGIVE_LIBERTY)
read_verilog $env(OGIVE_VERILOG)
link_design $env(OGIVE_TOP)
puts "ogive mode $sta_pocv_mode quantile $sta_pocv_quantile"

# inputs and load
set_input_delay 0 [all_inputs]
set_input_transition $env(OGIVE_SLEW) [all_inputs]
set output [get_ports $env(OGIVE_OUTPUT)]
set_load $env(OGIVE_LOAD) $output

# reports
foreach port [all_inputs] {
  puts "ogive dcalc [get_name $port]"
  report_dcalc -from gate/[get_name $port] -to gate/$env(OGIVE_OUTPUT) -digits 6
}
foreach edge {rise fall} {
  puts "ogive checks $edge"
  report_checks -path_delay max -from [get_ports $env(OGIVE_FROM)] -${edge}_to $output \
    -unconstrained -fields {slew variation} -digits 6
}
puts "ogive end"
