* sm_inv_2 A receiver charge at one point, the input source's current written for a hand integration
.include models.sp
.include point.sp
.include sm_inv_2.spice

.temp 25
.option method=gear reltol=1e-4

* one edge from the steady state of its first level; rising = 1 for a rising input
.param vdd=1.8
.param ramp={slew_ns * 1e-9 / 0.6}
.param first={vdd * (1 - rising)}
.param second={vdd * rising}
.param step={ramp / 400}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 pwl(0 {first} {lead} {first} {lead + ramp} {second})
xinverter a y vpwr vgnd vpwr vgnd sm_inv_2
cload y 0 {load_pf * 1e-12}

.tran {step} {stop} 0 {step}

.control
set noaskquit
set wr_singlescale
run
wrdata current.txt i(vin)
.endc
.end
