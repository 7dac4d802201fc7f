# Yosys synthesis of the flow's gcd onto our combined library, flip-flops onto the kit's
yosys -import

set design $::env(DESIGN)
set top $::env(TOP)
set liberty $::env(LIBERTY)
set kit_liberty $::env(KIT_LIBERTY)
set netlist $::env(NETLIST)

# read
read_liberty -lib $liberty
read_liberty -lib $kit_liberty
read_verilog $design

# synthesis
synth -top $top -flatten

# KIT_LIBERTY holds the kit's header and one flip-flop, so every register maps onto that
# type with its reset pin tied off, and paths start and end alike.
dfflibmap -liberty $kit_liberty
opt_clean -purge

# logic onto our cells
abc -liberty $liberty
setundef -zero
opt_clean -purge
check -mapped
stat -liberty $liberty -liberty $kit_liberty

# netlist
file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
