* sampledmacro three-state playback {title}
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol={reltol} num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{side_sources}
vin {pin} 0 pwl(0 0 1 0)

* breakpoints of the edge run, which resolve the faster of the ramp and the output edge
vstep n_step 0 pwl(0 0 1 0)
xdut {connections} {subckt}
cload {output} 0 1e-15

* pull of {pull_ohms} ohm from the output toward n_pull_to while n_pull_on is 1
vpull_on n_pull_on 0 pwl(0 0 1 0)
vpull_to n_pull_to 0 0
bpull {output} 0 i=v(n_pull_on)*(v({output})-v(n_pull_to))/{pull_ohms}

.control
set noaskquit
{points}
.endc
.end
