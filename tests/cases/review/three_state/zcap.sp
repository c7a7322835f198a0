ebufn_4 z capacitance, driver off, z ramped from its dc state
.include corner.sp
.include cells.sp
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 num_threads=1
vdd vpwr 0 {vdd}
vte te_b 0 {vdd}
va a 0 {aval*vdd}
vz z 0 pwl(0 {z0*vdd} 1n {z0*vdd} {1n+ramp} {z1*vdd})
x1 a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_4
.tran 10p {1n+ramp+100n}
.meas tran q1 integ i(vz) from=1n to={1n+ramp+1n}
.meas tran q10 integ i(vz) from=1n to={1n+ramp+10n}
.meas tran q100 integ i(vz) from=1n to={1n+ramp+100n}
.control
run
print q1 q10 q100
.endc
.end
