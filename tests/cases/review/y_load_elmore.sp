* buf_8 on Y through a shielded route at ff, far-end delay against the Elmore term
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.temp -40
.option method=gear reltol=1e-4

* input low, a rise to reach the start state, then the measured fall and rise
.param vdd=1.95
.param ramp={0.1e-9 / 0.6}
.param settle=8e-9
.param start=0.2e-9
.param falling={start + ramp + settle}
.param rising={falling + ramp + settle}
.param finish={rising + ramp + settle}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {falling} {vdd} {falling + ramp} 0 {rising} 0 {rising + ramp} {vdd})
xbuffer a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__buf_8

* route of 0.75 kohm and 30 ff in 20 segments, capacitance at the far node of each
.param segments=20
.param rseg={750 / segments}
.param cseg={30e-15 / segments}
.param cwireend=120e-15
.param cuser=500e-15
rw1 y w1 {rseg}
cw1 w1 0 {cseg}
rw2 w1 w2 {rseg}
cw2 w2 0 {cseg}
rw3 w2 w3 {rseg}
cw3 w3 0 {cseg}
rw4 w3 w4 {rseg}
cw4 w4 0 {cseg}
rw5 w4 w5 {rseg}
cw5 w5 0 {cseg}
rw6 w5 w6 {rseg}
cw6 w6 0 {cseg}
rw7 w6 w7 {rseg}
cw7 w7 0 {cseg}
rw8 w7 w8 {rseg}
cw8 w8 0 {cseg}
rw9 w8 w9 {rseg}
cw9 w9 0 {cseg}
rw10 w9 w10 {rseg}
cw10 w10 0 {cseg}
rw11 w10 w11 {rseg}
cw11 w11 0 {cseg}
rw12 w11 w12 {rseg}
cw12 w12 0 {cseg}
rw13 w12 w13 {rseg}
cw13 w13 0 {cseg}
rw14 w13 w14 {rseg}
cw14 w14 0 {cseg}
rw15 w14 w15 {rseg}
cw15 w15 0 {cseg}
rw16 w15 w16 {rseg}
cw16 w16 0 {cseg}
rw17 w16 w17 {rseg}
cw17 w17 0 {cseg}
rw18 w17 w18 {rseg}
cw18 w18 0 {cseg}
rw19 w18 w19 {rseg}
cw19 w19 0 {cseg}
rw20 w19 far {rseg}
cw20 far 0 {cseg}
cend far 0 {cwireend}
cuser far 0 {cuser}

* elmore term, segment i sees the sink and the segment capacitances from i to the far end
.param csink={cwireend + cuser}
.param elmore={segments * rseg * csink + rseg * cseg * segments * (segments + 1) / 2}

.tran 1e-12 {finish + ramp} 0 1e-12

* start states before each measured edge
.meas tran y_at_fall find v(y) at={falling}
.meas tran far_at_fall find v(far) at={falling}
.meas tran y_at_rise find v(y) at={rising}
.meas tran far_at_rise find v(far) at={rising}
.meas tran far_at_finish find v(far) at={finish}

* y falling
.meas tran fall_pin trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} fall=1
.meas tran fall_wire trig v(y) val={vdd / 2} fall=1 targ v(far) val={vdd / 2} fall=1
.meas tran fall_elmore param='elmore'
.meas tran fall_error param='(elmore - fall_wire) / (fall_pin + fall_wire)'
.meas tran fall_pin_slew trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1
.meas tran fall_far_slew trig v(far) val={0.8 * vdd} fall=1 targ v(far) val={0.2 * vdd} fall=1

* y rising
.meas tran rise_pin trig v(a) val={vdd / 2} rise=2 targ v(y) val={vdd / 2} rise=2
.meas tran rise_wire trig v(y) val={vdd / 2} rise=2 targ v(far) val={vdd / 2} rise=2
.meas tran rise_elmore param='elmore'
.meas tran rise_error param='(elmore - rise_wire) / (rise_pin + rise_wire)'
.meas tran rise_pin_slew trig v(y) val={0.2 * vdd} rise=2 targ v(y) val={0.8 * vdd} rise=2
.meas tran rise_far_slew trig v(far) val={0.2 * vdd} rise=2 targ v(far) val={0.8 * vdd} rise=2

.end
