* sky130 arc {title}, three segments from an input that starts low
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{side}
* start state, measured fall, measured rise
vin {input} 0 pwl(0 0 {prepare} 0 {prepared} {vdd} {falling} {vdd} {fallen} 0 {rising} 0 {risen} {vdd} {stop} {vdd})
xdut {connections} {subckt}
cload {output} 0 {load}

.control
set noaskquit
tran {step} {end} 0 {step}
meas tran delay trig v({input}) val={half} td={from} {input_edge}=1 targ v({output}) val={half} td={from} {output_edge}=1
meas tran slew trig v({output}) val={first} td={from} {output_edge}=1 targ v({output}) val={second} td={from} {output_edge}=1
meas tran settled find v({output}) at={until}
echo "RESULT delay=$&delay slew=$&slew settled=$&settled"
.endc
.end
