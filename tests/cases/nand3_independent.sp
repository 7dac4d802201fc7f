* sg13g2_nand3_1 A to Y with B and C high, 39 fF load, library input edge of 174 ps
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-5

* One copy of the cell for each input edge, so that each edge starts from the operating
* point of its own start state.
vpower vpwr 0 1.2
vground vgnd 0 0
vb nb 0 1.2
vc nc 0 1.2
xup y_up a_up nb nc vpwr vgnd sg13g2_nand3_1
xdown y_down a_down nb nc vpwr vgnd sg13g2_nand3_1
cup y_up 0 39f
cdown y_down 0 39f

* library waveform rows times 174 ps, from 200 ps
vup a_up 0 pwl(0 0
+ 200.000p 0  202.107p 0.006  205.378p 0.012  211.275p 0.024  216.603p 0.036  226.208p 0.06
+ 237.024p 0.09  247.006p 0.12  265.189p 0.18  280.350p 0.24  292.745p 0.3  303.629p 0.36
+ 313.759p 0.42  323.587p 0.48  333.406p 0.54  343.515p 0.6  354.401p 0.66  367.003p 0.72
+ 383.928p 0.78  412.553p 0.84  437.120p 0.9  454.350p 0.96  470.854p 1.02  492.438p 1.08
+ 507.743p 1.11  529.091p 1.14  555.720p 1.164  582.878p 1.176  635.785p 1.188  672.142p 1.194
+ 791.203p 1.2)
vdown a_down 0 pwl(0 1.2
+ 200.000p 1.2  202.107p 1.194  205.378p 1.188  211.275p 1.176  216.603p 1.164  226.208p 1.14
+ 237.024p 1.11  247.006p 1.08  265.189p 1.02  280.350p 0.96  292.745p 0.9  303.629p 0.84
+ 313.759p 0.78  323.587p 0.72  333.406p 0.66  343.515p 0.6  354.401p 0.54  367.003p 0.48
+ 383.928p 0.42  412.553p 0.36  437.120p 0.3  454.350p 0.24  470.854p 0.18  492.438p 0.12
+ 507.743p 0.09  529.091p 0.06  555.720p 0.036  582.878p 0.024  635.785p 0.012  672.142p 0.006
+ 791.203p 0)

.control
set num_threads=1
tran 0.2p 3n
meas tran fall_delay trig v(a_up) val=0.6 rise=1 targ v(y_up) val=0.6 fall=1
meas tran fall_slew trig v(y_up) val=0.96 fall=1 targ v(y_up) val=0.24 fall=1
meas tran rise_delay trig v(a_down) val=0.6 fall=1 targ v(y_down) val=0.6 rise=1
meas tran rise_slew trig v(y_down) val=0.24 rise=1 targ v(y_down) val=0.96 rise=1
* charge delivered by each input source over its whole edge
meas tran charge_up integ i(vup) from=0 to=2.9n
meas tran charge_down integ i(vdown) from=0 to=2.9n
* charge up to each input's own 50% crossing, the part a driver's delay sees
meas tran up_middle when v(a_up)=0.6 rise=1
meas tran down_middle when v(a_down)=0.6 fall=1
meas tran half_up integ i(vup) from=0 to=$&up_middle
meas tran half_down integ i(vdown) from=0 to=$&down_middle
quit
.endc
.end
