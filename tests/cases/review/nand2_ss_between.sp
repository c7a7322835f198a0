* sm_nand2_1 B to Y at ss, at signoff's between-grid point of the fall delay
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
.option method=gear reltol=1e-4

* B low, a rise to reach the start state, then the measured fall and rise; A held high
.param vdd=1.6
.param ramp={0.3252e-9 / 0.6}
.param settle=2.5e-9
.param start=0.2e-9
.param falling={start + ramp + settle}
.param rising={falling + ramp + settle}
.param finish={rising + ramp + settle}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 {vdd}
vb b 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {falling} {vdd} {falling + ramp} 0 {rising} 0 {rising + ramp} {vdd})
xnand a b y vpwr vgnd vpwr vgnd sm_nand2_1
cload y 0 3.597e-15

.tran 0.05p {finish + 10e-12} 0 0.05p

.meas tran cell_rise trig v(b) val={vdd / 2} td={falling} fall=1 targ v(y) val={vdd / 2} td={falling} rise=1
.meas tran cell_fall trig v(b) val={vdd / 2} td={rising} rise=1 targ v(y) val={vdd / 2} td={rising} fall=1
.meas tran y_at_rising find v(y) at={rising}
.meas tran y_at_finish find v(y) at={finish}

.end
