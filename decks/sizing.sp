* sampledmacro sizing {title}
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin n_in 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})
xdrv {connections} {subckt}

* the route from the driver's output to its sinks, and the loads there
{route}

.control
set noaskquit
tran {step} {stop} 0 {step}
meas tran t_in when v(n_in)={v_half} {input_edge}=1
meas tran t_near when v(n_out)={v_half} {edge}=1
{measures}
echo "SM point=0 t_in=$&t_in t_near=$&t_near {results}"
.endc
.end
