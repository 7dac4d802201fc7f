* sg13g2_nand3_1 111->001 (A B C), A then B falling 60 ps apart at 50%, C high, library input edge of 174 ps, 39 fF load
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-5

* supplies and the steady input
vsupply rail 0 1.2
vreturn return 0 0
vthird in_c 0 1.2

xnand out in_a in_b in_c rail return sg13g2_nand3_1
cout out 0 39f

* library waveform rows times 174 ps, falling, A from 300 ps and B from 360 ps
vfirst in_a 0 pwl(0 1.2
+ 300.000p 1.2  302.107p 1.194  305.378p 1.188  311.275p 1.176  316.603p 1.164  326.208p 1.14
+ 337.024p 1.11  347.006p 1.08  365.189p 1.02  380.350p 0.96  392.745p 0.9  403.629p 0.84
+ 413.759p 0.78  423.587p 0.72  433.406p 0.66  443.515p 0.6  454.401p 0.54  467.003p 0.48
+ 483.928p 0.42  512.553p 0.36  537.120p 0.3  554.350p 0.24  570.854p 0.18  592.438p 0.12
+ 607.743p 0.09  629.091p 0.06  655.720p 0.036  682.878p 0.024  735.785p 0.012  772.142p 0.006
+ 891.203p 0)
vsecond in_b 0 pwl(0 1.2
+ 360.000p 1.2  362.107p 1.194  365.378p 1.188  371.275p 1.176  376.603p 1.164  386.208p 1.14
+ 397.024p 1.11  407.006p 1.08  425.189p 1.02  440.350p 0.96  452.745p 0.9  463.629p 0.84
+ 473.759p 0.78  483.587p 0.72  493.406p 0.66  503.515p 0.6  514.401p 0.54  527.003p 0.48
+ 543.928p 0.42  572.553p 0.36  597.120p 0.3  614.350p 0.24  630.854p 0.18  652.438p 0.12
+ 667.743p 0.09  689.091p 0.06  715.720p 0.036  742.878p 0.024  795.785p 0.012  832.142p 0.006
+ 951.203p 0)

* the transient starts from the operating point of 111, output low
.tran 0.1p 3n 0 0.5p

* half-swing crossings
.meas tran a_half when v(in_a)=0.6 fall=1
.meas tran b_half when v(in_b)=0.6 fall=1
.meas tran y_half when v(out)=0.6 rise=1

* delay from A and skew of B
.meas tran delay_from_a trig v(in_a) val=0.6 fall=1 targ v(out) val=0.6 rise=1
.meas tran skew_b trig v(in_a) val=0.6 fall=1 targ v(in_b) val=0.6 fall=1

* start and end levels of the output
.meas tran y_start find v(out) at=0
.meas tran y_end find v(out) at=2.9n

* one thread, as every run of the project
.control
set num_threads=1
run
quit
.endc
.end
