# Proof that the mapped netlist equals the design
yosys -import

set design $::env(DESIGN)
set top $::env(TOP)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# gold
read_verilog $design
prep -top $top
yosys rename $top gold
design -stash gold

# gate, with each cell's function from the library
read_liberty $liberty
read_verilog $netlist
hierarchy -check -top $top
flatten
yosys rename $top gate
design -stash gate

# proof
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
equiv_status -assert
