# model 20-80 slew at ton = 0 into a lumped C is C*(A(.8)-A(.2))/Imax = C*a_s; the plan fails the stage where the table slew is below it
from libtab import *
import numpy as np
for corner in ('tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95'):
    for cell, pin in (('sm_inv_2', 'A'), ('sm_mux2_1', 'A0'), ('sm_buf_8', 'A')):
        t = arcs(corner, cell)[pin]
        for e in ('rise', 'fall'):
            D, S = t['cell_' + e], t[e + '_transition']; i1, i2 = D[0], D[1]
            bad = []
            for s in np.unique(np.concatenate([i1, np.linspace(i1[0], i1[-1], 60)])):
                a_s = (value(S, s, i2[-1]) - value(S, s, i2[-2])) / (i2[-1] - i2[-2])
                a_d = (value(D, s, i2[-1]) - value(D, s, i2[-2])) / (i2[-1] - i2[-2])
                if not 1.2 <= a_s / a_d <= 1.6309: continue
                cs = np.unique(np.concatenate([i2, np.geomspace(i2[0], i2[-1], 400)]))
                m = [c for c in cs if value(S, s, c) < c * a_s * (1 - 1e-9)]
                if m: bad.append((s, min(m), max(m), max((c * a_s - value(S, s, c)) / value(S, s, c) for c in m)))
            if bad: print(corner, cell, pin, e, 'ton=0 failures at %d slews, e.g.' % len(bad), ' '.join('si %.3g C %.4g..%.4g (model over table %.1f%%)' % (b[0], b[1], b[2], 100 * b[3]) for b in bad[:3]))
            else: print(corner, cell, pin, e, 'no ton=0 failure')
