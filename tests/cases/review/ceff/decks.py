import os, sys
from plan import *

def route_lines(cap, res, far_name='n_far'):
    name = lambda k: 'n_out' if k == 0 else (far_name if k == len(cap) - 1 else f'n{k}')
    lines = [f'r{i} {name(a)} {name(b)} {r*1e3:.6g}' for i, (a, b, r) in enumerate(res)]
    lines += [f'c{k} {name(k)} 0 {c*1e-12:.6g}' for k, c in enumerate(cap) if c > 0]
    return '\n'.join(lines)

def driver_deck(corner, section, vdd, temp, kohm, far, load, edge, slew):
    cap, res = tree(corner, kohm, far, load)
    ramp = slew / 0.6; v0, v1 = (0, vdd) if edge == 'rise' else (vdd, 0)
    return f"""* review sm_buf_8 {kohm} kohm {far} fF {edge} slew {slew} load {load}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {section}
.include {os.path.abspath('cells/sm_buf_8.spice')}
.temp {temp}
.option method=gear reltol=1e-4 num_threads=1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin n_in 0 pwl(0 {v0} 0.05n {v0} {0.05+ramp:.6g}n {v1})
xdrv n_in n_out vpwr vgnd vpwr vgnd sm_buf_8
{route_lines(cap, res)}
.control
set noaskquit
tran 0.5p 3n 0 0.5p
meas tran t_in when v(n_in)={vdd/2} {edge}=1
meas tran t_near when v(n_out)={vdd/2} {edge}=1
meas tran t_far when v(n_far)={vdd/2} {edge}=1
meas tran t_low when v(n_far)={vdd*0.2} {edge}=1
meas tran t_high when v(n_far)={vdd*0.8} {edge}=1
echo "RESULT near_ps=$&t_near far_ps=$&t_far in=$&t_in low=$&t_low high=$&t_high"
.endc
.end
"""

def thevenin_deck(corner, kohm, far, load, edge, slew):
    tab = tables(corner)
    cap, res = tree(corner, kohm, far, load)
    p = plan(tab, edge, slew, cap, res)
    t0 = 1.0 + p['t0']  # the input's 50% crossing at 1 ns
    return p, f"""* review linear Thevenin source of the plan {kohm} kohm {far} fF {edge}
vs src 0 pwl(0 0 {t0:.6g}n 0 {t0+p['tr']:.6g}n 1)
rd src n_out {p['rd']*1e3:.6g}
{route_lines(cap, res)}
.control
set noaskquit
tran 0.1p 4n 0 0.1p
meas tran t_near when v(n_out)=0.5 rise=1
meas tran t_far when v(n_far)=0.5 rise=1
meas tran t_low when v(n_far)=0.2 rise=1
meas tran t_high when v(n_far)=0.8 rise=1
echo "RESULT near=$&t_near far=$&t_far low=$&t_low high=$&t_high"
.endc
.end
"""

if __name__ == '__main__':
    open('drv_rise.sp', 'w').write(driver_deck('tt_025C_1v80', 'tt', 1.8, 25, 0.75, 120, 0.0005, 'rise', 0.119023379))
    open('drv_fall_ff.sp', 'w').write(driver_deck('ff_n40C_1v95', 'ff', 1.95, -40, 0.5, 120, 0.0005, 'fall', 0.0738186623))
    p, deck = thevenin_deck('tt_025C_1v80', 0.75, 120, 0.0005, 'rise', 0.119023379)
    open('thev_rise.sp', 'w').write(deck)
    print('python plan: t50n(pi) %.1f near(tree) %.1f far %.1f slew %.1f ps (from the input 50%%)' % (p['t50n']*1e3, p['near_tree']*1e3, p['far_abs']*1e3, p['far_slew']*1e3))
