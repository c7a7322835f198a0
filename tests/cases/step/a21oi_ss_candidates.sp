* sm_a21oi_1 B1 to Y fall at ss with A1=1 A2=0, slew 5 ns, 0.5 fF, under the candidate rules for the knee of Y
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
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 1.6
vgnd vgnd 0 0
va1 a1 0 1.6
va2 a2 0 0
vb1 b1 0 pwl(0 0 1e-12 0 8.33433333e-09 1.6 9e-09 1.6)
xaoi a1 a2 b1 y vpwr vgnd vpwr vgnd sm_a21oi_1

* breakpoints only
vknee knee 0 pwl(0 0 1 0)
vlower lower 0 pwl(0 0 1 0)
vupper upper 0 pwl(0 0 1 0)
cload y 0 0.5e-15

.control
set noaskquit

* settling run, as the characteriser runs it
tran 176.186667e-12 8.89742667e-09
meas tran upper_from when v(y)=1.36 fall=1
meas tran upper_to when v(y)=1.2 fall=1
meas tran knee_from when v(y)=0.88 fall=1
meas tran knee_to when v(y)=0.72 fall=1
meas tran lower_from when v(y)=0.4 fall=1
meas tran lower_to when v(y)=0.24 fall=1
set upper_from = "$&upper_from"
set upper_to = "$&upper_to"
set knee_from = "$&knee_from"
set knee_to = "$&knee_to"
set lower_from = "$&lower_from"
set lower_to = "$&lower_to"

* the first build: a twentieth of the 555 ps transition that the settling run found
tran 27.75e-12 4.6e-9 0 27.75e-12
meas tran fall_old trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1

* breakpoints across 10% of the swing around each crossing, an eighth of that time apart
let index = vector(18)
let pair = floor(index / 2)
let odd = index - 2 * pair
let times = (1 - odd) * ($upper_from + pair * ($upper_to - $upper_from) / 8)
alter @vupper[pwl] = times
let times = (1 - odd) * ($knee_from + pair * ($knee_to - $knee_from) / 8)
alter @vknee[pwl] = times
let times = (1 - odd) * ($lower_from + pair * ($lower_to - $lower_from) / 8)
alter @vlower[pwl] = times
tran 27.75e-12 4.6e-9 0 27.75e-12
meas tran fall_around_8 trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1

* breakpoints across 10% of the swing around each crossing, a sixteenth of that time apart
let index = vector(34)
let pair = floor(index / 2)
let odd = index - 2 * pair
let times = (1 - odd) * ($upper_from + pair * ($upper_to - $upper_from) / 16)
alter @vupper[pwl] = times
let times = (1 - odd) * ($knee_from + pair * ($knee_to - $knee_from) / 16)
alter @vknee[pwl] = times
let times = (1 - odd) * ($lower_from + pair * ($lower_to - $lower_from) / 16)
alter @vlower[pwl] = times
tran 27.75e-12 4.6e-9 0 27.75e-12
meas tran fall_around_16 trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1

* breakpoints every 5 ps from before the 80% crossing to the 50% crossing
let index = vector(2 * 133)
let pair = floor(index / 2)
let times = (1 - (index - 2 * pair)) * (3.5e-9 + pair * 5e-12)
alter @vknee[pwl] = times
alter @vupper[pwl] = [ 0 0 1 0 ]
alter @vlower[pwl] = [ 0 0 1 0 ]
tran 27.75e-12 4.6e-9 0 27.75e-12
meas tran fall_approach trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1

* no breakpoints, truncation-error control below the charge of the cell's nodes
alter @vknee[pwl] = [ 0 0 1 0 ]
option reltol=1e-5 trtol=1 chgtol=1e-16
tran 27.75e-12 4.6e-9 0 27.75e-12
meas tran fall_control trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1

* a sixteenth of the cap at reltol 1e-6
option reltol=1e-6
tran 1.73e-12 4.6e-9 0 1.73e-12
meas tran fall_fine trig v(b1) val=0.8 rise=1 targ v(y) val=0.8 fall=1
.endc
.end
