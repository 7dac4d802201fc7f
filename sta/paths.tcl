# Path delays of one chain for `ogive paths`

foreach name {OGIVE_LIBERTY OGIVE_VERILOG OGIVE_TOP OGIVE_INPUT OGIVE_OUTPUT OGIVE_SLEWS OGIVE_ARCS OGIVE_LOADS} {
  if {![info exists env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

# every Liberty file of the folder
set libraries [lsort [glob -nocomplain -directory $env(OGIVE_LIBERTY) *.lib]]
if {[llength $libraries] == 0} {
  puts "Error: no Liberty file in $env(OGIVE_LIBERTY)"
  exit 1
}
foreach library $libraries {
  read_liberty $library
}

read_verilog $env(OGIVE_VERILOG)
link_design $env(OGIVE_TOP)

# units of commands and reports
set_cmd_units -time ps -capacitance fF
report_units

# Pins are the only load but for the chain's own loads, which ngspice puts as capacitors on
# the same nets. There is no wire load and no parasitics.
set input [get_ports $env(OGIVE_INPUT)]
set output [get_ports $env(OGIVE_OUTPUT)]
foreach {net load} $env(OGIVE_LOADS) {
  if {$net == $env(OGIVE_OUTPUT)} {
    set_load -pin_load $load $output
  } else {
    set_load $load [get_nets $net]
  }
}
foreach slew $env(OGIVE_SLEWS) {
  set_input_transition $slew $input
  foreach edge {rise fall} {
    puts "ogive path $slew $edge"
    report_checks -${edge}_from $input -to $output -unconstrained -format full \
      -fields {slew cap input_pins} -digits 3
  }
}

# arcs of each stage
foreach {from to} $env(OGIVE_ARCS) {
  puts "ogive arcs $from $to"
  report_edges -from [get_pins $from] -to [get_pins $to]
}

puts "ogive end"
