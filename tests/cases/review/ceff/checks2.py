import csv, math, sys
import numpy as np
from plan import *
import plan as P

tab = tables('tt_025C_1v80')
print('== 4. pure capacitance net through the plan (pi c2 = 0): Ceff against the total')
for edge, c in (('rise', 0.1410395), ('fall', 0.1410395), ('fall', 0.034)):
    d = tab['cell_' + edge]; s = tab[edge + '_transition']
    cap = np.array([c]); res = []
    ca, cb = around(d[1], c); a1 = (table_value(d, 0.119, cb) - table_value(d, 0.119, ca)) / (cb - ca); rd = a1 / LN2
    tr = table_value(s, 0.119, d[1][0]) / 0.6; t0 = table_value(d, 0.119, d[1][0]) - tr / 2
    t50 = Linear([c], [], rd).cross(0, 0.5, t0, tr)
    lo, hi = d[1][0], c * 2
    for _ in range(100):
        mid = (lo + hi) / 2
        if table_value(d, 0.119, mid) < t50: lo = mid
        else: hi = mid
    print(f'{edge} total {c*1e3:.1f} fF: t50n {t50*1e3:.1f} ps, Ceff {lo*1e3:.1f} fF, table slew at Ceff {table_value(s,0.119,lo)*1e3:.1f} ps against {table_value(s,0.119,c)*1e3:.1f} ps at the total')

print('== 5. separation of the total-C prediction from the plan, tt and every corner')
for corner in ('tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95'):
    tabc = tables(corner)
    rows = [r for r in csv.DictReader(open(f'build/ceff/sizing_{corner}.csv')) if r['d_total_ns']]
    least = (9, None); least_perfect = (9, None)
    for row in rows[::1]:
        kohm, far, edge = float(row['r_kohm']), float(row['far_ff']), row['edge']
        si, yl = float(row['input_slew_ns']), float(row['y_load_pf'])
        dn, dt = float(row['d_ngspice_ns']), float(row['d_total_ns'])
        if (dt - dn) / dn < least_perfect[0]: least_perfect = ((dt - dn) / dn, (kohm, far, edge, si, yl))
        if yl not in (0.0005, 0.512) and not (kohm == 0.5): continue
        cap, res = tree(corner, kohm, far, yl)
        p = plan(tabc, edge, si, cap, res)
        sep = (dt - p['delay']) / dn
        if sep < least[0]: least = (sep, (kohm, far, edge, si, yl, round(p['delay']*1e3,1), round(dt*1e3,1), round(dn*1e3,1)))
    print(corner, 'least separation with the plan', f'{least[0]*100:.1f}%', least[1])
    print(corner, 'least separation of a predictor equal to ngspice', f'{least_perfect[0]*100:.1f}%', least_perfect[1])
