* sm_inv_2 A to Y at one grid point, a second simulation of the refinement residual
.include models.sp
.include point.sp
.include sm_inv_2.spice

.temp 25
.option method=gear reltol=1e-4

* input low, a rise to reach the start state, then the measured fall and rise
.param vdd=1.8
.param ramp={slew_ns * 1e-9 / 0.6}
.param settle={1e-9 + 60e-9 * load_pf}
.param start=0.2e-9
.param falling={start + ramp + settle}
.param rising={falling + ramp + settle}
.param finish={rising + ramp + settle}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {falling} {vdd} {falling + ramp} 0 {rising} 0 {rising + ramp} {vdd})
xinverter a y vpwr vgnd vpwr vgnd sm_inv_2
cload y 0 {load_pf * 1e-12}

* the step resolves the faster of the input ramp and the output edge, about 2 ns per pF
.param step={min(ramp, 10e-12 + 2e-9 * load_pf) / 50}
.tran {step} {finish + ramp} 0 {step}

* output settled before each measured edge and at the end
.meas tran y_at_fall find v(y) at={falling}
.meas tran y_at_rise find v(y) at={rising}
.meas tran y_at_finish find v(y) at={finish}

* delay at 50 percent, transition from 20 to 80 percent
.meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.meas tran cell_fall trig v(a) val=0.9 rise=2 targ v(y) val=0.9 fall=2
.meas tran fall_transition trig v(y) val=1.44 fall=2 targ v(y) val=0.36 fall=2

.end
