# sm_buf_8 on the shielded route at points outside the sweep
import os, sys; sys.path.insert(0, '.'); sys.path.insert(0, 'inputs')
from nets import *
from plan import tree as sweep_tree
COR = {'tt_025C_1v80': ('tt', 1.8, 25), 'ss_100C_1v60': ('ss', 1.6, 100), 'ff_n40C_1v95': ('ff', 1.95, -40)}
def deck(corner, kohm, far, load, edge, slew):
    sec, vdd, temp = COR[corner]
    cap, res = sweep_tree(corner, kohm, far, load); n = len(cap)
    nm = lambda k: 'n_out' if k == 0 else ('n_far' if k == n - 1 else f'n{k}')
    lines = [f'r{i} {nm(a)} {nm(b)} {r*1e3:.6g}' for i, (a, b, r) in enumerate(res)] + [f'c{k} {nm(k)} 0 {c*1e-12:.6g}' for k, c in enumerate(cap) if c > 0]
    ramp = slew / 0.6; v0, v1 = (0, vdd) if edge == 'rise' else (vdd, 0)
    stop = 0.05 + ramp + 8.0
    return f"""* review sm_buf_8 {kohm} kohm {far} fF {edge} slew {slew} load {load} {corner}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {sec}
.include ../../cells/sm_buf_8.spice
.temp {temp}
.option method=gear reltol=1e-4 num_threads=1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin n_in 0 pwl(0 {v0} 0.05n {v0} {0.05+ramp:.6g}n {v1})
xdrv n_in n_out vpwr vgnd vpwr vgnd sm_buf_8
{chr(10).join(lines)}
.control
set noaskquit
tran 1p {stop:.4g}n 0 1p
meas tran t_in when v(n_in)={vdd/2} {edge}=1
meas tran t_near when v(n_out)={vdd/2} {edge}=1
meas tran t_far when v(n_far)={vdd/2} {edge}=1
meas tran t_low when v(n_far)={vdd*0.2} {edge}=1
meas tran t_high when v(n_far)={vdd*0.8} {edge}=1
echo "RESULT in=$&t_in near=$&t_near far=$&t_far low=$&t_low high=$&t_high"
.endc
.end
""", stage_text(edge, slew, list(cap), res, [('far', n - 1)])
pts = []
# between the swept loads, near the far slew of 1.5 ns
for yl in (0.25, 0.6, 1.0): pts.append(('tt_025C_1v80', 0.75, 120, yl, 'rise', 0.119023379))
# ends of the input slew index
for si in (0.01, 5.0):
    for e in ('rise', 'fall'): pts.append(('tt_025C_1v80', 0.75, 120, 0.032, e, si))
# a longer shield than the candidates, falling at ff where the fall error grows with R
for yl in (0.0005, 0.032, 0.512): pts.append(('ff_n40C_1v95', 2.0, 60, yl, 'fall', 0.0738186623))
with open('extra.list', 'w') as g:
    for p in pts:
        name = 'x_' + '_'.join(map(str, p)); d, s = deck(*p)
        open(f'runs/{name}.sp', 'w').write(d); open(f'st_{name}.net', 'w').write(s); g.write(name + ' ' + ' '.join(map(str, p)) + '\n')
