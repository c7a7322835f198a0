* sm_nand2_1 B to Y fall at ss from the steady state and 1 ns after a preceding fall of B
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
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include CELLS/sm_nand2_1.spice

.temp 100
.option method=gear reltol=1e-5 num_threads=1

vpwr vpwr 0 1.6
vgnd vgnd 0 0
va a 0 1.6
vb b 0 pwl(0 0 1 0)
xnand a b y vpwr vgnd vpwr vgnd sm_nand2_1
cload y 0 1e-15

.control
set noaskquit

* grid point of the written cell_fall table
let slew_ns = 0.0793701
let load_pf = 0.0005
print slew_ns load_pf

* a straight ramp whose 20% to 80% time is the slew
let vdd = 1.6
let half = vdd / 2
let ramp = slew_ns * 1e-9 / 0.6
let step = ramp / 40
let lead = 10e-12
let gap = 1e-9
let load = load_pf * 1e-12
alter cload $&load

* from the steady state
let rise_end = lead + ramp
let stop = rise_end + 1e-9
alter @vb[pwl] = [ 0 0 $&lead 0 $&rise_end $&vdd $&stop $&vdd ]
tran $&step $&stop 0 $&step
meas tran mid_steady find v(xnand.mid) at=$&lead
meas tran fall_steady trig v(b) val=$&half rise=1 targ v(y) val=$&half fall=1
destroy all

* B high at the start and falling 1 ns before the measured rise
let fall_end = lead + ramp
let rise_start = lead + gap
let rise_end = rise_start + ramp
let stop = rise_end + 1e-9
alter @vb[pwl] = [ 0 $&vdd $&lead $&vdd $&fall_end 0 $&rise_start 0 $&rise_end $&vdd $&stop $&vdd ]
tran $&step $&stop 0 $&step
meas tran y_after_edge find v(y) at=$&rise_start
meas tran mid_after_edge find v(xnand.mid) at=$&rise_start
meas tran fall_after_edge trig v(b) val=$&half rise=1 targ v(y) val=$&half fall=1
.endc
.end
