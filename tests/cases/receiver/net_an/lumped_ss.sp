* sm_inv_2 at ss with a 5 ns ramp on A into lumped loads around the engine's Ceff of net an, 4.009 fF
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include CELLS/sm_inv_2.spice

.temp 100
.option method=gear reltol=1e-4 num_threads=1

.param ramp={5e-9 / 0.6}
.param load=4.009f
vpwr vpwr 0 1.6
vgnd vgnd 0 0
va a 0 pwl(0 0 1p 0 {1p + ramp} 1.6)
xinverter a y vpwr vgnd vpwr vgnd sm_inv_2
cy y 0 {load}

.control
set noaskquit
foreach value 3.7f 4.009f 4.3f 4.6f
alterparam load = $value
reset
tran 1p 12n 0 1p
meas tran delay trig v(a) val=0.8 rise=1 targ v(y) val=0.8 fall=1
echo "load $value delay $&delay"
end
.endc
.end
