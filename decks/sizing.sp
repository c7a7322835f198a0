* sampledmacro sizing {title}
{models}
.include {netlist}

.temp {temp}
.option method=gear reltol=1e-4 num_threads=1

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin n_in 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})
xdrv {connections} {subckt}

* the route from the driver's output to the far end, and the load there
{route}

.control
set noaskquit
tran {step} {stop} 0 {step}
meas tran t_in when v(n_in)={v_half} {edge}=1
meas tran t_near when v(n_out)={v_half} {edge}=1
meas tran t_far when v(n_far)={v_half} {edge}=1
meas tran t_low when v(n_far)={v_low} {edge}=1
meas tran t_high when v(n_far)={v_high} {edge}=1
let v_last = v(n_far)[length(v(n_far)) - 1]
echo "SM point=0 t_in=$&t_in t_near=$&t_near t_far=$&t_far t_low=$&t_low t_high=$&t_high v_last=$&v_last"
.endc
.end
