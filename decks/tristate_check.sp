* sampledmacro three-state check {title}
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{side_sources}
vin {pin} 0 pwl({input_wave})
xdut {connections} {subckt}
cload {output} 0 {load}

* pull toward pull_rail, a conductance switched by v(pull_on) between 0 and 1
vpull pull_on 0 pwl({pull_wave})
bpull {output} 0 i=v(pull_on)*(v({output})-{pull_rail})/{pull_ohm}

.control
set noaskquit

* coarse run to place the output edge
tran {coarse_step} {run_stop}
meas tran edge_first when v({output})={edge_first} {direction}=1
meas tran edge_second when v({output})={edge_second} {direction}=1
let cap = abs(edge_second - edge_first)
if {ramp} < cap
  let cap = {ramp}
end
let cap = cap / {steps_per_edge}
set cap = "$&cap"
destroy all

* edge run, its step capped throughout
tran $cap {run_stop} 0 $cap
meas tran delay trig v({pin}) val={input_level} {input_direction}=1 targ v({output}) val={delay_level} {direction}=1
meas tran slew trig v({output}) val={slew_first} {direction}=1 targ v({output}) val={slew_second} {direction}=1
meas tran start find v({output}) at=0
meas tran final find v({output}) at={stop}
let steps = length(time)
echo "SM point=0 delay=$&delay slew=$&slew start=$&start final=$&final steps=$&steps"
.endc
.end
