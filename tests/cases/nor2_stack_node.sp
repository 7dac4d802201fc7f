* sg13g2_nor2_2 stack node net1 with B low: its DC level with A high, and after a rising A edge
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 abstol=1e-14

vpower vpwr 0 1.2
vb nb 0 0
* A held high from its DC state, then a straight 100 ps rising edge from DC low
va na 0 pwl(0 1.2 1 1.2)
x1 ny na nb vpwr 0 sg13g2_nor2_2
cl ny 0 1f

.control
set num_threads=1
tran 1p 1n
meas tran dc_high find v(x1.net1) at=0.5n
destroy all
alter @va[pwl] = [ 0 0 0.2n 0 0.3n 1.2 ]
tran 10p 50.5n
meas tran after_half find v(x1.net1) at=0.8n
meas tran after_fifty find v(x1.net1) at=50.3n
quit
.endc
.end
