# Worst path of the mapped netlist, no wire parasitics
foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# constraints
# The virtual clock gives every input-to-output path a start and an end, so that
# report_checks finds the worst one.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(INPUT_TRANSITION) [all_inputs]
set_load $::env(OUTPUT_LOAD) [all_outputs]
check_setup -verbose

# reports
report_checks -path_delay max -fields {slew capacitance input_pin} -digits 4
report_checks -path_delay max -format json > $::env(WORST_PATH)
