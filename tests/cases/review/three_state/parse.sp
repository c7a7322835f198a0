model load only, one operating point
.include corner.sp
.include cells.sp
.option num_threads=1
vdd vpwr 0 {vdd}
va a 0 0
x1 a 0 0 vpwr vpwr x sky130_fd_sc_hd__buf_8
.op
.end
