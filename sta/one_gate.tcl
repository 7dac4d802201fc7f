# Late and early arrival at the output of one gate

foreach name {OGIVE_LIBERTY OGIVE_VERILOG OGIVE_TOP OGIVE_OUTPUT OGIVE_EDGE OGIVE_SLEW
              OGIVE_LOAD OGIVE_ARRIVALS} {
  if {![info exists env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

read_liberty $env(OGIVE_LIBERTY)
read_verilog $env(OGIVE_VERILOG)
link_design $env(OGIVE_TOP)

# units of commands and reports
set_cmd_units -time ps -capacitance fF
report_units

# inputs and load
# We give no clock. The input delays are then plain arrivals and the output has no check,
# so each report holds the one unconstrained path with a single data arrival line.
foreach {pin arrival} $env(OGIVE_ARRIVALS) {
  set port [get_ports $pin]
  set_input_delay -max $arrival $port
  set_input_delay -min $arrival $port
  set_input_transition $env(OGIVE_SLEW) $port
}
# Inputs without an arrival hold still. A false path keeps them out of the reports without
# case analysis, which would disable the when groups that the study reads.
set switching [dict keys $env(OGIVE_ARRIVALS)]
foreach port [all_inputs] {
  if {[lsearch -exact $switching [get_name $port]] < 0} {
    set_false_path -from $port
  }
}
set output [get_ports $env(OGIVE_OUTPUT)]
set_load $env(OGIVE_LOAD) $output

# reports
foreach {label delay} {late max early min} {
  puts "ogive $label"
  report_checks -path_delay $delay -$env(OGIVE_EDGE)_to $output -unconstrained \
    -format full -fields {slew cap input_pins} -digits 4
}

puts "ogive end"
