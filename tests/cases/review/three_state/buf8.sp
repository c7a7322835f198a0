buf_8 at ss, rising and falling output into 5 pF, fastest and slowest grid slew
.include corner.sp
.include cells.sp
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 num_threads=1
vdd vpwr 0 {vdd}
va a 0 pwl(0 0 1p 0 17.67p 1.6)
cl x 0 5p
x1 a 0 0 vpwr vpwr x sky130_fd_sc_hd__buf_8
.control
rusage time
tran 1e-13 25e-9 0 0.8333e-12
meas tran rise trig v(a) val=0.8 rise=1 targ v(x) val=0.8 rise=1
meas tran slew trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1
rusage time
destroy all
alter @va[pwl] = [ 0 0 1e-12 0 8.334e-9 1.6 ]
tran 1e-13 30e-9 0 0.4167e-9
meas tran rise trig v(a) val=0.8 rise=1 targ v(x) val=0.8 rise=1
meas tran slew trig v(x) val=0.32 rise=1 targ v(x) val=1.28 rise=1
rusage time
.endc
.end
