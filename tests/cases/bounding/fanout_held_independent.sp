* fanout.v path f0 to f1 alone, every load held, q0 rising with the library edge of 100 ps
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-5

* Written by hand from tests/cases/bounding/fanout.v. The path gates take the side levels
* that carry the edge, and each load gate's other inputs hold its output. The load gates
* drive the pin capacitance of their real readers: o21ai_1 A1 3.91331 fF and A2 4.03522 fF
* from lib/combined/typ_1p20V_25C.lib, two flip-flop D pins of 1.41954 fF from the kit.
vpower vpwr 0 1.2
vground vgnd 0 0

* library waveform rows times 100 ps, from 200 ps
vlaunch q0 0 pwl(0 0
+ 200.000p 0 201.211p 0.006 203.091p 0.012 206.480p 0.024 209.542p 0.036 215.062p 0.06
+ 221.278p 0.09 227.015p 0.12 237.465p 0.18 246.178p 0.24 253.302p 0.3 259.557p 0.36
+ 265.379p 0.42 271.027p 0.48 276.670p 0.54 282.480p 0.6 288.736p 0.66 295.979p 0.72
+ 305.706p 0.78 322.157p 0.84 336.276p 0.9 346.178p 0.96 355.663p 1.02 368.068p 1.08
+ 376.864p 1.11 389.133p 1.14 404.437p 1.164 420.045p 1.176 450.451p 1.188 471.346p 1.194
+ 539.772p 1.2)

* path
xi1 a q0 vpwr vgnd sg13g2_inv_8
xi2 b a vpwr vpwr vpwr vgnd sg13g2_nand3_1
xi3 c b vgnd vpwr vgnd sg13g2_nor2_2
xf1 qf1 vgnd c vpwr vpwr vgnd sg13g2_dfrbpq_1

* loads of a: flip-flop f2, nor2 i3 on B with A high, nand3 i4 with B and C low
xf2 qf2 vgnd a vpwr vpwr vgnd sg13g2_dfrbpq_1
xl3 l3 vpwr a vpwr vgnd sg13g2_nor2_2
cl3 l3 0 2.83908f
xl4 l4 a vgnd vgnd vpwr vgnd sg13g2_nand3_1
cl4 l4 0 3.91331f

* load of b: a21oi i5 on A2 with A1 low and B1 high
xl5 l5 vgnd b vpwr vpwr vgnd sg13g2_a21oi_1
cl5 l5 0 4.03522f

* load of c: flip-flop f3
xf3 qf3 vgnd c vpwr vpwr vgnd sg13g2_dfrbpq_1

.control
set num_threads=1
tran 0.5p 1.5n
meas tran delay trig v(q0) val=0.6 rise=1 targ v(c) val=0.6 fall=1
quit
.endc
.end
