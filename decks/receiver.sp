* sampledmacro receiver capacitance {title}
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol={reltol} num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{side_sources}
vin {pin} 0 pwl(0 0 1 0)
xdut {connections} {subckt}
cload {output} 0 {load}
{pull}

.control
set noaskquit
{points}
.endc
.end
