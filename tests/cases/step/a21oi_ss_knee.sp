* sm_a21oi_1 B1 to Y fall at ss with A1=1 A2=0, slew 5 ns, 0.5 fF, with a cap sixteen and sixty-four times finer than the table's
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include CELLS/sm_a21oi_1.spice

.temp 100
.option method=gear reltol=1e-6 trtol=1 chgtol=1e-16 num_threads=1

vpwr vpwr 0 1.6
vgnd vgnd 0 0
va1 a1 0 1.6
va2 a2 0 0
vb1 b1 0 pwl(0 0 1e-12 0 8.33433333e-09 1.6 9e-09 1.6)
xaoi a1 a2 b1 y vpwr vgnd vpwr vgnd sm_a21oi_1
cload y 0 0.5e-15

.control
set noaskquit

* the table's edge run caps the step at a twentieth of the 533 ps fall of Y, 26.7 ps
let slew_ns = 5
let load_pf = 0.0005
print slew_ns load_pf

* a sixteenth of that cap
tran 1.67e-12 5e-9 0 1.67e-12
meas tran fall_fine trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1
meas tran y_start find v(y) at=1e-12

* a sixty-fourth, sixteen times finer than the convergence reference
tran 0.417e-12 5e-9 0 0.417e-12
meas tran fall_finest trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1
.endc
.end
