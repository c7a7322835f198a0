* sampledmacro three-state check {title}
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{side_sources}
vin {pin} 0 pwl(0 0 1 0)
xdut {connections} {subckt}
cload {output} 0 1e-15

* pull toward v(pull_rail), a conductance switched by v(pull_on) between 0 and 1
vpull pull_on 0 pwl(0 0 1 0)
vrail pull_rail 0 0
bpull {output} 0 i=v(pull_on)*(v({output})-v(pull_rail))/{pull_ohm}

.control
set noaskquit
{edges}
.endc
.end
