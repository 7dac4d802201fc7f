# Yosys mapping of a design of ours onto the combined library
yosys -import

set design $::env(DESIGN)
set top $::env(TOP)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# read
read_liberty -lib $liberty
read_verilog $design

# synthesis
synth -top $top
flatten

# technology mapping
abc -liberty $liberty

# Our library holds no tie cells, so hilomap cannot run. Undefined bits become 0, and a
# constant that survives stays a literal assign, which ogive mapping refuses.
setundef -zero
opt_clean -purge
check -mapped
stat -liberty $liberty

# netlist
file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
