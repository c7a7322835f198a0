from libtab import *
print('shape range', ratio(0.0), ratio(0.999))
for corner in ('tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95'):
    for cell in ('sm_inv_2', 'sm_mux2_1', 'sm_buf_8'):
        for rp, t in arcs(corner, cell).items():
            for e in ('rise', 'fall'):
                D, S = t['cell_' + e], t[e + '_transition']
                i1, i2 = D[0], D[1]
                rs = []
                for s in i1:
                    ad = (value(D, s, i2[-1]) - value(D, s, i2[-2])) / (i2[-1] - i2[-2])
                    as_ = (value(S, s, i2[-1]) - value(S, s, i2[-2])) / (i2[-1] - i2[-2])
                    rs.append(as_ / ad)
                bad = [f'{s:g}:{r:.3f}' for s, r in zip(i1, rs) if not (ratio(0.999) <= r <= ratio(0.0))]
                print(corner, cell, rp, e, 'last2 %g..%g' % (i2[-2], i2[-1]), 'ratio %.3f..%.3f' % (min(rs), max(rs)), 'OUT:' if bad else '', ' '.join(bad[:6]))
