ebufn_4 disable from 1 at ss, 10 kohm pull to ground, settling of z and of the stack nodes
.include corner.sp
.include cells.sp
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 num_threads=1
vdd vpwr 0 {vdd}
va a 0 {vdd}
vte te_b 0 pwl(0 0 1p 0 17.67p {vdd})
von on 0 pwl(0 0 1p 0 1.1p 1)
vrail rail 0 0
bpull z rail i = v(on)*(v(z)-v(rail))/10k
cl z 0 0.5f
x1 a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_4
.control
foreach load 0.5e-15 469.98e-15
  alter cl = $load
  tran 1n 2e-6
  let tau = 10e3*($load + 5.46e-15)
  meas tran t90 when v(z)=1.44 fall=1
  meas tran t10 when v(z)=0.16 fall=1
  meas tran t1 when v(z)=0.016 fall=1
  let ratio = (t10 - t90)/tau
  echo "load $load tau $&tau t90 $&t90 t10 $&t10 t1 $&t1 (t10-t90)/tau $&ratio (ln 9 = 2.197)"
  foreach at 1e-9 10e-9 100e-9 1e-6 2e-6
    meas tran zat find v(z) at=$at
    meas tran pnode find v(x1.a_320_309#) at=$at
    meas tran nnode find v(x1.a_393_47#) at=$at
    echo "  at $at z $&zat stack $&pnode foot $&nnode"
  end
  destroy all
end
.endc
.end
