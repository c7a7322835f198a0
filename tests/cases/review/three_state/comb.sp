ebufn_4 a to z at tt, load with index less own z capacitance and with the whole index
.include corner.sp
.include cells.sp
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 num_threads=1
vdd vpwr 0 {vdd}
vte te_b 0 0
va a 0 pwl(0 0 1p 0 21.4p 1.8)
cl z 0 1f
x1 a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_4
.control
foreach slew 0.01e-9 0.1224745e-9
  let ramp = $slew/0.6
  let tend = 1e-12 + ramp
  let tmax = ramp/20
  foreach load 0.3699e-15 5.7039e-15 0.8098e-15 6.1432e-15 1.2486e-15 6.58256e-15 10.3517e-15 15.6857e-15
    alter cl = $load
    alter @va[pwl] = [ 0 0 1e-12 0 $&tend 1.8 ]
    tran 1e-13 0.6e-9 0 $&tmax
    meas tran rise trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
    echo res rise $slew $load $&rise
    alter @va[pwl] = [ 0 1.8 1e-12 1.8 $&tend 0 ]
    tran 1e-13 0.6e-9 0 $&tmax
    meas tran fall trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
    echo res fall $slew $load $&fall
    destroy all
  end
end
.endc
.end
