import csv, math, sys
import numpy as np
from plan import *

LN4 = math.log(4)
def variant(tab, edge, slew_in, cap, res, rule):
    d = tab['cell_' + edge]; s = tab[edge + '_transition']
    total = cap.sum(); ca, cb = around(d[1], total)
    if rule.startswith("slew"):
        rd = (table_value(s, slew_in, cb) - table_value(s, slew_in, ca)) / (cb - ca) / LN4
    else:
        rd = (table_value(d, slew_in, cb) - table_value(d, slew_in, ca)) / (cb - ca) / LN2
    tr = table_value(s, slew_in, d[1][0]) / 0.6
    t0 = table_value(d, slew_in, d[1][0]) - tr / 2
    # t0 moved so that the source into the lumped total gives the table delay there
    lump = Linear([total], [], rd)
    if not rule.endswith("free"): t0 += table_value(d, slew_in, total) - lump.cross(0, 0.5, t0, tr)
    full = Linear(cap, res, rd)
    far = len(cap) - 1
    return full.cross(far, 0.5, t0, tr), full.cross(far, 0.8, t0, tr) - full.cross(far, 0.2, t0, tr), rd

corner = sys.argv[1]; rule = sys.argv[2]
tab = tables(corner)
rows = [r for r in csv.DictReader(open(f'build/ceff/sizing_{corner}.csv')) if r['d_ngspice_ns']]
worst = {}
for row in rows:
    if float(row['input_slew_ns']) != min(float(r['input_slew_ns']) for r in rows if r['edge'] == row['edge']): continue
    kohm, far, edge = float(row['r_kohm']), float(row['far_ff']), row['edge']
    si, yl = float(row['input_slew_ns']), float(row['y_load_pf'])
    cap, res = tree(corner, kohm, far, yl)
    dl, sl, rd = variant(tab, edge, si, cap, res, rule)
    dn = float(row['d_ngspice_ns']); e = (dl - dn) / dn; es = (sl - float(row['far_slew_ns'])) / float(row['far_slew_ns'])
    k = (kohm, far, edge)
    w = worst.get(k, (0, 0, 0))
    worst[k] = (max(w[0], e, key=abs), max(w[1], es, key=abs), rd)
for k, (e, es, rd) in worst.items(): print(corner, rule, k, f'delay {e*100:+.1f}%  far slew {es*100:+.1f}%  Rd {rd:.3f}')
