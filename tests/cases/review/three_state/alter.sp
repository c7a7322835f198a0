two edges of one input in the same direction, side level changed by alter between them
.param rpull=1k
vp p 0 pwl(0 0 1p 0 11p 1)
vs s 0 0.2
bout z 0 v = v(p)*v(s) + (1-v(p))*0.5
rout z y 100
cl y 0 10f
rp y 0 {rpull}
.control
tran 0.1p 100p 0 0.5p
meas tran edgeone find v(y) at=90p
let y0 = v(y)[0]
echo "edge 1 start $&y0 end $&edgeone"
alter vs dc = 0.8
tran 0.1p 100p 0 0.5p
meas tran edgetwo find v(y) at=90p
let y0 = v(y)[0]
echo "edge 2 start $&y0 end $&edgetwo"
echo "edge 1 result seen from the current plot: $&edgeone"
alterparam rpull=2k
reset
tran 0.1p 100p 0 0.5p
let s0 = v(s)[0]
echo "after alterparam and reset: v(s) = $&s0"
.endc
.end
