# the plan's Thevenin stage against the sizing sweep's ngspice columns
import csv, math, re, sys
import numpy as np

LN2 = math.log(2)
TECH = {'tt_025C_1v80': 12.8, 'ss_100C_1v60': 17.0, 'ff_n40C_1v95': 9.2}
MET1 = {'tt_025C_1v80': 0.125, 'ss_100C_1v60': 0.145, 'ff_n40C_1v95': 0.105}

def tables(corner):
    text = open(f'build/lib/sm_cells__{corner}.lib').read()
    start = text.find('cell ("sm_buf_8")'); end = text.find('cell (', start + 10)
    cell = text[start:end]
    out = {}
    for name in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
        i = cell.find(name + ' (')
        block = cell[i:cell.find('}', i)]
        nums = lambda key: [float(x) for x in re.search(key + r'\("([^"]*)"\)', block).group(1).split(',')]
        i1 = nums('index_1'); i2 = nums('index_2')
        vals = re.search(r'values\((.*?)\);', block, re.S).group(1)
        rows = [[float(x) for x in r.split(',')] for r in re.findall(r'"([^"]*)"', vals)]
        out[name] = (np.array(i1), np.array(i2), np.array(rows))
    return out

def table_value(t, slew, load):
    i1, i2, v = t
    i = min(max(np.searchsorted(i1, slew, 'right') - 1, 0), len(i1) - 2)
    ts = (slew - i1[i]) / (i1[i + 1] - i1[i])
    if load > i2[-1]: raise ValueError('load above the last index %g' % load)
    j = min(max(np.searchsorted(i2, load, 'right') - 1, 0), len(i2) - 2)
    tl = (load - i2[j]) / (i2[j + 1] - i2[j])
    row = lambda r: v[r, j] + tl * (v[r, j + 1] - v[r, j])
    return row(i) + ts * (row(i + 1) - row(i))

def tree(corner, kohm, far_ff, y_load, sections=24):
    # node 0 the driver pin, 1 the stub's end, 2..sections+1 the li1 ladder, the last Y
    rs = 12.8
    length = kohm * 1e3 * 0.17 / rs
    r_li = TECH[corner] * length / 0.17 / 1000
    c_li = 36.9866e-6 * length * 0.17 + 40.697e-6 * 2 * length
    r_m1 = MET1[corner] * 2.0 / 0.14 / 1000
    c_m1 = 25.7784e-6 * 2 * 0.14 + 40.567e-6 * 2 * 2
    n = sections + 2
    cap = np.zeros(n); res = []
    cap[0] += c_m1 / 2; cap[1] += c_m1 / 2; res.append((0, 1, r_m1))
    for k in range(sections):
        a, b = 1 + k, 2 + k
        cap[a] += c_li / sections / 2; cap[b] += c_li / sections / 2
        res.append((a, b, r_li / sections))
    cap[-1] += far_ff / 1000 + y_load
    return cap, res

def admittance_moments(cap, res):
    # chain: walk from the far end
    n = len(cap)
    y = [cap[-1], 0.0, 0.0]
    for k in range(n - 2, -1, -1):
        r = res[k][2]
        y1, y2, y3 = y
        y = [y1, y2 - r * y1 * y1, y3 - 2 * r * y1 * y2 + r * r * y1 ** 3]
        y[0] += cap[k]
    return y

def pi_model(y):
    y1, y2, y3 = y
    c2 = y2 * y2 / y3; c1 = y1 - c2; r = -y3 * y3 / y2 ** 3
    return max(c1, 0.0), r, c2

def elmore(cap, res):
    down = np.cumsum(cap[::-1])[::-1]
    d = np.zeros(len(cap))
    for k, (a, b, r) in enumerate(res): d[b] = d[a] + r * down[b]
    return d

# exact linear response of a grounded RC network driven by a saturated ramp through rd at node 0
class Linear:
    def __init__(self, cap, res, rd):
        n = len(cap)
        g = np.zeros((n, n))
        for a, b, r in res:
            g[a, a] += 1 / r; g[b, b] += 1 / r; g[a, b] -= 1 / r; g[b, a] -= 1 / r
        g[0, 0] += 1 / rd
        cap = np.array(cap, float); cap = np.maximum(cap, 1e-12)
        s = 1 / np.sqrt(cap)
        m = (s[:, None] * g) * s[None, :]
        lam, q = np.linalg.eigh(m)
        self.lam = lam
        # unit-step response v = 1 - sum_k w_k exp(-lam t)
        e = np.zeros(n); e[0] = 1 / rd
        x0 = np.linalg.solve(g, e)  # ones
        coef = q.T @ (x0 / s)
        self.w = (s[:, None] * q) * coef[None, :]
    def ramp(self, node, t):
        # integral of the step response
        t = np.maximum(t, 0)
        return t - np.sum(self.w[node][None, :] * (1 - np.exp(-np.outer(t, self.lam))) / self.lam[None, :], axis=1)
    def v(self, node, t, t0, tr):
        t = np.atleast_1d(np.asarray(t, float))
        return (self.ramp(node, t - t0) - self.ramp(node, t - t0 - tr)) / tr
    def cross(self, node, level, t0, tr, hi=50.0):
        lo_t, hi_t = t0, t0 + hi
        for _ in range(200):
            mid = (lo_t + hi_t) / 2
            if self.v(node, mid, t0, tr)[0] < level: lo_t = mid
            else: hi_t = mid
        return (lo_t + hi_t) / 2

def around(i2, c):
    j = min(max(np.searchsorted(i2, c, 'right') - 1, 0), len(i2) - 2)
    return i2[j], i2[j + 1]

def plan(tab, edge, slew_in, cap, res, smallest='first'):
    d = tab['cell_' + edge]; s = tab[edge + '_transition']
    total = cap.sum()
    ca, cb = around(d[1], total)
    da, db = table_value(d, slew_in, ca), table_value(d, slew_in, cb)
    a1 = (db - da) / (cb - ca)
    rd = a1 / LN2
    cmin = d[1][0] if smallest == 'first' else ca
    tr = table_value(s, slew_in, cmin) / 0.6
    t0 = table_value(d, slew_in, cmin) - tr / 2
    y = admittance_moments(cap, res)
    c1, r, c2 = pi_model(y)
    pim = Linear([c1, c2], [(0, 1, r)], rd)
    t50n = pim.cross(0, 0.5, t0, tr)
    # Ceff by delay match
    lo, hi = -0.05, d[1][-1]
    def dly(c):
        if c >= d[1][0]: return table_value(d, slew_in, c)
        return table_value(d, slew_in, d[1][0]) + (c - d[1][0]) * (table_value(d, slew_in, d[1][1]) - table_value(d, slew_in, d[1][0])) / (d[1][1] - d[1][0])
    for _ in range(200):
        mid = (lo + hi) / 2
        if dly(mid) < t50n: lo = mid
        else: hi = mid
    ceff = (lo + hi) / 2
    full = Linear(cap, res, rd)
    t_near = full.cross(0, 0.5, t0, tr); t_far = full.cross(len(cap) - 1, 0.5, t0, tr)
    lo20 = full.cross(len(cap) - 1, 0.2, t0, tr); hi80 = full.cross(len(cap) - 1, 0.8, t0, tr)
    return dict(total=total, rd=rd, tr=tr, t0=t0, c1=c1, r=r, c2=c2, t50n=t50n, ceff=ceff,
                wire=t_far - t_near, delay=t50n + t_far - t_near, far_slew=hi80 - lo20,
                plateau=r / (r + rd), near_tree=t_near, far_abs=t_far)

def current(tab, edge, slew_in, cap, res):
    d = tab['cell_' + edge]; s = tab[edge + '_transition']
    c1, r, c2 = pi_model(admittance_moments(cap, res))
    prev = c1 + c2
    for step in range(30):
        sl = table_value(s, slew_in, prev)
        t50 = sl / 0.6 / 2; tau = r * c2
        ce = c1 + c2 * (1 - tau / t50 * (1 - math.exp(-t50 / tau)))
        if abs(ce - prev) < 1e-3 * prev: break
        prev = ce
    return ce, table_value(d, slew_in, ce)

if __name__ == '__main__':
    corner = sys.argv[1] if len(sys.argv) > 1 else 'tt_025C_1v80'
    smallest = sys.argv[2] if len(sys.argv) > 2 else 'first'
    tab = tables(corner)
    rows = list(csv.DictReader(open(f'build/ceff/sizing_{corner}.csv')))
    print('kohm far edge slew load | ceff_cur(csv) near_cur(csv) | Rd Tr plateau c1 r c2 | t50n near_ng | ceff_plan | wire_plan wire_ng | d_plan d_ng err | slew_plan slew_ng')
    worst = {}
    for row in rows:
        if not row['d_ngspice_ns']: continue
        kohm, far, edge = float(row['r_kohm']), float(row['far_ff']), row['edge']
        si, yl = float(row['input_slew_ns']), float(row['y_load_pf'])
        cap, res = tree(corner, kohm, far, yl)
        ce, dc = current(tab, edge, si, cap, res)
        p = plan(tab, edge, si, cap, res, smallest)
        dn = float(row['d_ngspice_ns']); err = (p['delay'] - dn) / dn
        key = (kohm, far, edge); worst[key] = max(worst.get(key, 0), abs(err), key=abs)
        print(f"{kohm} {far:.0f} {edge} {si:.4f} {yl:.4f} | {ce*1e3:.2f}({float(row['ceff_pf'])*1e3:.2f}) {dc*1e3:.1f}({float(row['near_ceff_ns'])*1e3:.1f}) | "
              f"{p['rd']:.3f} {p['tr']*1e3:.1f} {p['plateau']:.3f} {p['c1']*1e3:.2f} {p['r']:.3f} {p['c2']*1e3:.1f} | {p['t50n']*1e3:.1f} {float(row['near_ngspice_ns'])*1e3:.1f} | "
              f"{p['ceff']*1e3:.1f} | {p['wire']*1e3:.1f} {float(row['wire_ngspice_ns'])*1e3:.1f} | {p['delay']*1e3:.1f} {dn*1e3:.1f} {err*100:+.1f}% | {p['far_slew']*1e3:.0f} {float(row['far_slew_ns'])*1e3:.0f}")
    for k, v in worst.items(): print('worst', corner, k, f'{v*100:+.1f}%')
