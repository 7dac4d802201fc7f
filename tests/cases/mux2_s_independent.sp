* sg13g2_mux2_1 S to X in states !A0&A1 and A0&!A1, 1 fF load, library input edge of 2507.4 ps
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-5

* One copy of the cell for each state and S edge, so that each edge starts from the
* operating point of its own start state.
vpower vpwr 0 1.2
vground vgnd 0 0

* state !A0&A1
va0_pos a0_pos 0 0
va1_pos a1_pos 0 1.2
xpos_up x_pos_up a0_pos a1_pos s_up vpwr vgnd sg13g2_mux2_1
xpos_down x_pos_down a0_pos a1_pos s_down vpwr vgnd sg13g2_mux2_1
cpos_up x_pos_up 0 1f
cpos_down x_pos_down 0 1f

* state A0&!A1
va0_neg a0_neg 0 1.2
va1_neg a1_neg 0 0
xneg_up x_neg_up a0_neg a1_neg s_up vpwr vgnd sg13g2_mux2_1
xneg_down x_neg_down a0_neg a1_neg s_down vpwr vgnd sg13g2_mux2_1
cneg_up x_neg_up 0 1f
cneg_down x_neg_down 0 1f

* library waveform rows times 2507.4 ps, from 200 ps, shared by both states
vup s_up 0 pwl(0 0
+ 200.000p 0  230.365p 0.006  277.504p 0.012  362.480p 0.024  439.256p 0.036  577.665p 0.06
+ 733.525p 0.09  877.374p 0.12  1139.397p 0.18  1357.867p 0.24  1536.494p 0.3  1693.332p 0.36
+ 1839.313p 0.42  1980.931p 0.48  2122.424p 0.54  2268.104p 0.6  2424.966p 0.66  2606.577p 0.72
+ 2850.472p 0.78  3262.965p 0.84  3616.984p 0.9  3865.267p 0.96  4103.094p 1.02  4414.137p 1.08
+ 4634.688p 1.11  4942.321p 1.14  5326.053p 1.164  5717.408p 1.176  6479.808p 1.188  7003.730p 1.194
+ 8719.443p 1.2)
vdown s_down 0 pwl(0 1.2
+ 200.000p 1.2  230.365p 1.194  277.504p 1.188  362.480p 1.176  439.256p 1.164  577.665p 1.14
+ 733.525p 1.11  877.374p 1.08  1139.397p 1.02  1357.867p 0.96  1536.494p 0.9  1693.332p 0.84
+ 1839.313p 0.78  1980.931p 0.72  2122.424p 0.66  2268.104p 0.6  2424.966p 0.54  2606.577p 0.48
+ 2850.472p 0.42  3262.965p 0.36  3616.984p 0.3  3865.267p 0.24  4103.094p 0.18  4414.137p 0.12
+ 4634.688p 0.09  4942.321p 0.06  5326.053p 0.036  5717.408p 0.024  6479.808p 0.012  7003.730p 0.006
+ 8719.443p 0)

.control
set num_threads=1
tran 0.2p 9n

* state !A0&A1, X follows S
meas tran pos_rise_delay trig v(s_up) val=0.6 rise=1 targ v(x_pos_up) val=0.6 rise=1
meas tran pos_rise_slew trig v(x_pos_up) val=0.24 rise=1 targ v(x_pos_up) val=0.96 rise=1
meas tran pos_fall_delay trig v(s_down) val=0.6 fall=1 targ v(x_pos_down) val=0.6 fall=1
meas tran pos_fall_slew trig v(x_pos_down) val=0.96 fall=1 targ v(x_pos_down) val=0.24 fall=1

* state A0&!A1, X inverts S
meas tran neg_rise_delay trig v(s_down) val=0.6 fall=1 targ v(x_neg_down) val=0.6 rise=1
meas tran neg_rise_slew trig v(x_neg_down) val=0.24 rise=1 targ v(x_neg_down) val=0.96 rise=1
meas tran neg_fall_delay trig v(s_up) val=0.6 rise=1 targ v(x_neg_up) val=0.6 fall=1
meas tran neg_fall_slew trig v(x_neg_up) val=0.96 fall=1 targ v(x_neg_up) val=0.24 fall=1
quit
.endc
.end
