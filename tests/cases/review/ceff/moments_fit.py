# two moments per node of the tree behind the plan's Rd: the fits they allow against the exact linear response
import math
import numpy as np
from plan import *

tab = tables('tt_025C_1v80')
for (kohm, far, load, edge, slew) in ((0.75, 120, 0.0005, 'rise', 0.119023379), (0.75, 120, 0.0005, 'fall', 0.100528776), (0.75, 120, 0.512, 'rise', 0.119023379)):
    cap, res = tree('tt_025C_1v80', kohm, far, load)
    p = plan(tab, edge, slew, cap, res)
    rd, t0, tr = p['rd'], p['t0'], p['tr']
    n = len(cap); g = np.zeros((n, n))
    for a, b, r in res: g[a, a] += 1/r; g[b, b] += 1/r; g[a, b] -= 1/r; g[b, a] -= 1/r
    g[0, 0] += 1/rd
    e = np.zeros(n); e[0] = 1/rd
    x0 = np.linalg.solve(g, e); x1 = -np.linalg.solve(g, cap * x0); x2 = -np.linalg.solve(g, cap * x1)
    exact = Linear(cap, res, rd)
    out = []
    for node in (0, n - 1):
        m1, m2 = -x1[node], x2[node]
        # one pole from m1 alone; one pole and one zero from m1 and m2
        def cross(step, level=0.5):
            ts = np.linspace(0, 5, 200001)
            st = step(ts); ramp = np.cumsum(st) * (ts[1] - ts[0])
            v = (np.interp(ts - t0, ts, ramp, left=0) - np.interp(ts - t0 - tr, ts, ramp, left=0)) / tr
            return ts[np.argmax(v >= level)]
        b = m2 / m1; a = b - m1
        one = cross(lambda t: 1 - np.exp(-t / m1))
        pz = cross(lambda t: 1 - (1 - a / b) * np.exp(-t / b))
        out.append((exact.cross(node, 0.5, t0, tr), one, pz, m1, m2, a, b))
    (ne, n1, npz, *_), (fe, f1, fpz, m1f, m2f, af, bf) = out
    print(f'{kohm}k {far}fF load {load} {edge}: near end exact {ne*1e3:.1f} one-pole {n1*1e3:.1f} pole-zero {npz*1e3:.1f} ps; '
          f'far end exact {fe*1e3:.1f} one-pole {f1*1e3:.1f} pole-zero {fpz*1e3:.1f} ps (zero {af*1e3:.1f} ps)')
    print(f'   wire term exact {(fe-ne)*1e3:.1f}, one-pole {(f1-n1)*1e3:.1f}, pole-zero {(fpz-npz)*1e3:.1f} ps')
