import csv, math, sys
import numpy as np
from plan import *

tab = tables('tt_025C_1v80')

print('== 1. lumped load, no resistance: model t50 against the table (tt, slew 0.119)')
for edge in ('rise', 'fall'):
    d = tab['cell_' + edge]; s = tab[edge + '_transition']
    for c in (0.0005, 0.006546495, 0.02057915, 0.05, 0.1410395, 0.6546495, 1.07722, 3.0):
        ca, cb = around(d[1], c if c < d[1][-1] else d[1][-2])
        a1 = (table_value(d, 0.119, cb) - table_value(d, 0.119, ca)) / (cb - ca)
        rd = a1 / LN2
        tr = table_value(s, 0.119, d[1][0]) / 0.6; t0 = table_value(d, 0.119, d[1][0]) - tr / 2
        m = Linear([c], [], rd)
        t50 = m.cross(0, 0.5, t0, tr); sl = m.cross(0, 0.8, t0, tr) - m.cross(0, 0.2, t0, tr)
        print(f'{edge} C={c*1e3:8.2f} fF Rd={rd:.3f} model t50={t50*1e3:7.1f} table={table_value(d,0.119,c)*1e3:7.1f} ps'
              f' ({(t50/table_value(d,0.119,c)-1)*100:+.1f}%)  model slew={sl*1e3:7.1f} table={table_value(s,0.119,c)*1e3:7.1f} ps ({(sl/table_value(s,0.119,c)-1)*100:+.1f}%)')

print('== 2. the near end at a plateau near one half: t50n against Rd (tt fall, 0.75k 60fF, load 0.5fF, slew 0.1005)')
cap, res = tree('tt_025C_1v80', 0.75, 60, 0.0005)
c1, r, c2 = pi_model(admittance_moments(cap, res))
d = tab['cell_fall']; s = tab['fall_transition']
tr = table_value(s, 0.1005, d[1][0]) / 0.6; t0 = table_value(d, 0.1005, d[1][0]) - tr / 2
for rd in (0.60, 0.65, 0.70, 0.72, 0.74, 0.75, 0.76, 0.78, 0.80, 0.85):
    m = Linear([c1, c2], [(0, 1, r)], rd)
    print(f'Rd={rd:.2f} plateau={r/(r+rd):.3f} t50n={m.cross(0,0.5,t0,tr)*1e3:6.1f} ps (ngspice near end 142.8 ps)')

print('== 3. total C across a load index: Rd and the plan delay jump (tt fall, 0.75k 60fF, slew 0.1005)')
for total_target in (0.0955, 0.0956):
    cap, res = tree('tt_025C_1v80', 0.75, 60, 0.0)
    extra = total_target - cap.sum()
    cap, res = tree('tt_025C_1v80', 0.75, 60, extra)
    p = plan(tab, 'fall', 0.1005, cap, res)
    print(f"total={p['total']*1e3:.3f} fF Rd={p['rd']:.3f} plateau={p['plateau']:.3f} t50n={p['t50n']*1e3:.1f} wire={p['wire']*1e3:.1f} delay={p['delay']*1e3:.1f} ps slew={p['far_slew']*1e3:.1f}")
for total_target in (0.0955, 0.0956):
    cap, res = tree('tt_025C_1v80', 0.75, 60, 0.0)
    cap, res = tree('tt_025C_1v80', 0.75, 60, total_target - cap.sum())
    p = plan(tab, 'rise', 0.119, cap, res)
    print(f"rise total={p['total']*1e3:.3f} fF Rd={p['rd']:.3f} plateau={p['plateau']:.3f} t50n={p['t50n']*1e3:.1f} wire={p['wire']*1e3:.1f} delay={p['delay']*1e3:.1f} ps slew={p['far_slew']*1e3:.1f}")
