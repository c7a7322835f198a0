* sm_inv_2 driving a real sm_inv_2 input, and a copy of it driving a capacitor, from one ramp
.include models.sp
.include point.sp
.include sm_inv_2.spice

.temp 25
.option method=gear reltol=1e-4

* input low, a rise, then a fall once both outputs have settled
.param vdd=1.8
.param ramp={slew_ns * 1e-9 / 0.6}
.param start=0.1e-9
.param falling={start + ramp + 2e-9}
.param finish={falling + ramp + 2e-9}
.param step={ramp / 200}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {falling} {vdd} {falling + ramp} 0)

* the receiver's output carries the load of the receiver-capacitance deck
xdriver a y vpwr vgnd vpwr vgnd sm_inv_2
xreceiver y z vpwr vgnd vpwr vgnd sm_inv_2
cz z 0 {load_pf * 1e-12}

xcopy a w vpwr vgnd vpwr vgnd sm_inv_2
cw w 0 {receiver_pf * 1e-12}

.tran {step} {finish} 0 {step}

* the receiver's input falls on the first edge and rises on the second
.meas tran real_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran real_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran copy_fall trig v(a) val=0.9 rise=1 targ v(w) val=0.9 fall=1
.meas tran copy_rise trig v(a) val=0.9 fall=1 targ v(w) val=0.9 rise=1
.meas tran slew_fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran slew_rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.end
