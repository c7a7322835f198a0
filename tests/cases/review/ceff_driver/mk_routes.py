# ngspice decks and nl2 stages for the short net (sm_inv_2) and the branched net (sm_mux2_1)
import os, sys; sys.path.insert(0, '.')
from nets import *
from libtab import arcs
COR = {'tt_025C_1v80': ('tt', 1.8, 25), 'ss_100C_1v60': ('ss', 1.6, 100), 'ff_n40C_1v95': ('ff', 1.95, -40)}
def deck(corner, net, edge, slew, cap, res, outs):
    sec, vdd, temp = COR[corner]
    cell = 'sm_inv_2' if net == 'an' else 'sm_mux2_1'
    in_edge = ('fall' if edge == 'rise' else 'rise') if cell == 'sm_inv_2' else edge
    v0, v1 = (0, vdd) if in_edge == 'rise' else (vdd, 0)
    ramp = slew / 0.6
    inst = f'xdrv n_in n0 vpwr vgnd vpwr vgnd sm_inv_2' if cell == 'sm_inv_2' else 'xdrv n_in vgnd vgnd n0 vpwr vgnd vpwr vgnd sm_mux2_1'
    lines = [f'r{i} n{a} n{b} {r*1e3:.6g}' for i, (a, b, r) in enumerate(res)] + [f'c{k} n{k} 0 {c*1e-12:.6g}' for k, c in enumerate(cap) if c > 0]
    meas = [f'meas tran t_{n} when v(n{k})={vdd/2} {edge}=1\nmeas tran l_{n} when v(n{k})={0.2*vdd} {edge}=1\nmeas tran h_{n} when v(n{k})={0.8*vdd} {edge}=1' for n, k in [('near', 0)] + outs]
    res_s = ' '.join(f'{n}=$&t_{n} {n}_l=$&l_{n} {n}_h=$&h_{n}' for n, k in [('near', 0)] + outs)
    stop = 0.05 + ramp + 2.0
    return f"""* review {cell} net {net} {corner} {edge} slew {slew}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {sec}
.include ../../cells/{cell}.spice
.temp {temp}
.option method=gear reltol=1e-4 num_threads=1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin n_in 0 pwl(0 {v0} 0.05n {v0} {0.05+ramp:.6g}n {v1})
{inst}
{chr(10).join(lines)}
.control
set noaskquit
tran 0.5p {stop:.4g}n 0 0.5p
meas tran t_in when v(n_in)={vdd/2} {in_edge}=1
{chr(10).join(meas)}
echo "RESULT in=$&t_in {res_s}"
.endc
.end
"""
with open('routes.net', 'w') as f, open('routes.list', 'w') as g:
    for corner in COR:
        for net in ('an', 'm'):
            cell, pin = ('sm_inv_2', 'A') if net == 'an' else ('sm_mux2_1', 'A0')
            i1 = arcs(corner, cell)[pin]['cell_rise'][0]
            cap, res, outs = route_net(corner, net)
            for edge in ('rise', 'fall'):
                for slew in (i1[0], 0.15, i1[-1]):
                    name = f'{net}_{corner}_{edge}_{slew:g}'
                    open(f'runs/{name}.sp', 'w').write(deck(corner, net, edge, slew, cap, res, outs))
                    f.write(stage_text(edge, slew, cap, res, outs)); g.write(f'{name} {corner} {net} {edge} {slew}\n')
