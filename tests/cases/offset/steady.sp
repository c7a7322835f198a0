* sky130 arc {title}, one edge from the DC operating point
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{side}
vin {input} 0 pwl(0 {level} {lead} {level} {ramped} {other} {stop} {other})
xdut {connections} {subckt}
cload {output} 0 {load}

.control
set noaskquit
tran {step} {end} 0 {step}
meas tran delay trig v({input}) val={half} {input_edge}=1 targ v({output}) val={half} {output_edge}=1
meas tran slew trig v({output}) val={first} {output_edge}=1 targ v({output}) val={second} {output_edge}=1
meas tran settled find v({output}) at={stop}
echo "RESULT delay=$&delay slew=$&slew settled=$&settled"
.endc
.end
