rc whose output never reaches the measured level
V1 in 0 PULSE(0 1 10p 1p 1p 1n 2n)
R1 in out 1k
C1 out 0 10f
.control
tran 0.1p 100p
meas tran delay_half trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran delay_high trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
echo SM point=0 delay=$&delay_half slew=1e-11
echo SM point=1 delay=$&delay_high slew=1e-11
.endc
.end
