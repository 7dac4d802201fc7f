# gcd timed by OpenSTA: the worst paths, and given paths pin by pin

foreach name {OGIVE_LIBERTY OGIVE_VERILOG OGIVE_TOP OGIVE_SDC OGIVE_WORST OGIVE_PATHS} {
  if {![info exists env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

foreach library $env(OGIVE_LIBERTY) {
  read_liberty $library
}
read_verilog $env(OGIVE_VERILOG)
link_design $env(OGIVE_TOP)
read_sdc $env(OGIVE_SDC)

# units of commands and reports
set_cmd_units -time ps -capacitance fF
report_units

# worst paths to flip-flops, one per endpoint
puts "ogive worst"
report_checks -path_delay max -to [all_registers -data_pins] -group_path_count $env(OGIVE_WORST) \
  -endpoint_path_count 1 -unique_paths_to_endpoint -format full -fields {slew cap input_pins} \
  -digits 3

# Each given path is one line: a label, the launch edge at Q, the launch flip-flop, its
# capture flip-flop, then every pin in between as edge:pin. The edge at every pin keeps
# OpenSTA on the transitions that ngspice simulated, also through a non-unate mux2_1 S.
set paths [open $env(OGIVE_PATHS)]
while {[gets $paths line] >= 0} {
  if {[string trim $line] eq ""} {
    continue
  }
  set label [lindex $line 0]
  set edge [lindex $line 1]
  set launch [lindex $line 2]
  set capture [lindex $line 3]
  set through {}
  foreach token [lrange $line 4 end] {
    set parts [split $token :]
    set pin_edge [lindex $parts 0]
    set pin [join [lrange $parts 1 end] :]
    lappend through -${pin_edge}_through [get_pins $pin]
  }
  puts "ogive path $label"
  report_checks -path_delay max -from [get_pins $launch/CLK] -${edge}_through [get_pins $launch/Q] \
    {*}$through -to [get_pins $capture/D] -format full -fields {slew cap input_pins} -digits 3
}
close $paths

puts "ogive end"
