ebufn_4 enabled, pull connected at the dc point, sag of the driven level
.include corner.sp
.include cells.sp
.option num_threads=1
vdd vpwr 0 {vdd}
vte te_b 0 0
vr rr 0 10k
x1 vpwr te_b 0 0 vpwr vpwr zhigh sky130_fd_sc_hd__ebufn_4
bhigh zhigh 0 i = v(zhigh)/v(rr)
x2 0 te_b 0 0 vpwr vpwr zlow sky130_fd_sc_hd__ebufn_4
blow zlow vpwr i = (v(zlow)-v(vpwr))/v(rr)
.control
foreach r 1k 10k 30k 100k
  alter vr dc = $r
  op
  let high = 100*(1 - v(zhigh)/v(vpwr))
  let low = 100*v(zlow)/v(vpwr)
  echo res sag pull $r from 1 $&high % from 0 $&low %
end
.endc
.end
