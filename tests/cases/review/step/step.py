import os, re, subprocess, sys, time

pdk = os.environ['PDK_ROOT']
here = os.path.dirname(os.path.abspath(__file__))
main = os.path.abspath(os.path.join(here, '..', '..', '..', '..'))
work = os.environ['STEP_RUN']

corners = {
    'tt': ('tt', 25, 1.8),
    'ss': ('ss', 100, 1.6),
    'ff': ('ff', -40, 1.95),
}
settle = {
    'inv_2': (0.2, 6.0), 'nand2_1': (0.2, 12.0), 'a21oi_1': (0.4, 25.0),
    'mux2_1': (0.8, 12.0), 'buf_8': (0.3, 1.5), 'tbuf_4': (0.6, 6.5),
    'ebufn_4': (0.6, 6.5),
}
kit = '$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'

# option sets: reltol, trtol, chgtol
deck_opts = (1e-4, 7, 1e-14)
plan_opts = (1e-5, 1, 1e-16)
ref_opts = (1e-6, 1, 1e-16)
fine_opts = (1e-7, 1, 1e-18)
lead = 1e-12


def header(corner, cell):
    proc, temp, vdd = corners[corner]
    c = pdk + '/sky130A/libs.tech/combined/'
    lines = ['* review step ' + cell + ' ' + corner]
    for p in ('MC_MM_SWITCH=0', 'MC_PR_SWITCH=0', 'corner_factor=1',
              'process_mc_factor=1', 'mismatch_factor=1'):
        lines.append('.param ' + p)
    files = ['continuous/parameters_fet_%s.spice' % proc,
             'continuous/parameters_res_nom.spice', 'continuous/parameters_cap_nom.spice'] + \
        ['continuous/models_%s.spice' % m for m in
         ('global', 'fet', 'bjt', 'diodes', 'resistors', 'capacitors')] + \
        ['corners/%s.spice' % proc, 'corners/%s/specialized_cells.spice' % proc,
         'rescap/res_typical__cap_typical.spice', 'rescap/res_typical__cap_typical__lin.spice']
    lines += ['.include ' + c + f for f in files]
    return '\n'.join(lines), temp, vdd


def netlist(cell):
    if cell.startswith('sm_'):
        path = os.path.join(main, 'cells', cell + '.spice')
        text = open(path).read()
        pins = re.search(r'^\.subckt \S+ (.*)$', text, re.M).group(1).split()
        return '.include ' + path, pins
    path = kit.replace('$PDK_ROOT', pdk)
    text = open(path).read()
    m = re.search(r'^\.subckt %s (.*?)\n(.*?)^\.ends' % re.escape(cell), text, re.M | re.S)
    sub = os.path.join(work, cell + '.spice')
    with open(sub, 'w') as f:
        f.write('.subckt %s %s\n%s.ends\n' % (cell, m.group(1), m.group(2)))
    return '.include ' + sub, m.group(1).split()


class Case:
    def __init__(self, corner, cell, pin, out, state, slew, load, sense=-1):
        self.corner, self.cell, self.pin, self.out = corner, cell, pin, out
        self.state, self.slew, self.load, self.sense = state, slew * 1e-9, load * 1e-12, sense
        head, temp, self.vdd = header(corner, cell)
        inc, pins = netlist(cell)
        nodes = []
        for p in pins:
            nodes.append({'VPWR': 'vpwr', 'VPB': 'vpwr', 'VGND': 'vgnd', 'VNB': 'vgnd'}.get(p, 'n_' + p))
        side = ''.join('vside_%s n_%s 0 %g\n' % (k, k, self.vdd * v) for k, v in state.items())
        self.head = '%s\n%s\n.temp %g\n.option method=gear reltol=0.0001 num_threads=1\n' \
            'vpwr vpwr 0 %g\nvgnd vgnd 0 0\n%svin n_%s 0 pwl(0 0 1 0)\nxdut %s %s\n' \
            'cload n_%s 0 %g\n' % (head, inc, temp, self.vdd, side, pin, ' '.join(nodes), cell,
                                   out, self.load)
        self.ramp = self.slew / 0.6
        key = cell.split('__')[-1].replace('sm_', '')
        sns, skohm = settle[key]
        self.stop = lead + self.ramp + sns * 1e-9 + 6 * skohm * 1e3 * self.load
        self.name = '%s_%s_%s%s_%g_%g' % (cell.replace('sky130_fd_sc_hd__', 'kit_'), corner, pin,
                                          ''.join('_%s%d' % kv for kv in state.items()), slew, load)

    def edges(self):
        return ('rise', 'fall')

    def levels(self, idir):
        odir = idir if self.sense > 0 else ('fall' if idir == 'rise' else 'rise')
        v = self.vdd
        lo, hi = 0.2 * v, 0.8 * v
        first, last = (lo, hi) if odir == 'rise' else (hi, lo)
        return odir, first, last

    def pwl(self, idir, spacing=None):
        v0, v1 = (0, self.vdd) if idir == 'rise' else (self.vdd, 0)
        pts = [(0, v0), (lead, v0)]
        if spacing:
            k = int(round(self.ramp / spacing))
            for j in range(1, k):
                pts.append((lead + self.ramp * j / k, v0 + (v1 - v0) * j / k))
        pts += [(lead + self.ramp, v1), (self.stop * 1.01 + 1e-6, v1)]
        return '[ ' + ' '.join('%.12e %.9g' % p for p in pts) + ' ]'


def option(o):
    return 'option reltol=%g trtol=%g chgtol=%g\n' % o


def run(name, case, body):
    deck = case.head + '\n.control\nset noaskquit\n' + body + '.endc\n.end\n'
    path = os.path.join(work, name + '.sp')
    with open(path, 'w') as f:
        f.write(deck)
    t = time.time()
    r = subprocess.run(['ngspice', '-b', name + '.sp'], cwd=work, capture_output=True, text=True)
    out = {}
    tag, total = None, 0.0
    for line in r.stdout.splitlines():
        if line.startswith('TAG '):
            tag = line.split()[1]
        m = re.match(r'Transient analysis time = (\S+)', line)
        if m and tag:
            out['t_' + tag] = float(m.group(1)) - total
            total = float(m.group(1))
            tag = None
        if line.startswith('RES '):
            for k, v in re.findall(r'(\w+)=(\S+)', line):
                try:
                    out[k] = float(v)
                except ValueError:
                    out[k] = None
    out['wall'] = time.time() - t
    return out


def settle_body(case, idir, tag, opts):
    odir, first, last = case.levels(idir)
    return ('alter @vin[pwl] = %s\n' % case.pwl(idir) + option(opts) +
            'tran %.9g %.9g\n' % (case.stop / 50, case.stop * 1.01) +
            'echo "TAG settle_%s"\nrusage trantime\n' % tag +
            'meas tran last_%s when v(n_%s)=%g %s=1\n' % (tag, case.out, last, odir) +
            'meas tran edge_%s trig v(n_%s) val=%g %s=1 targ v(n_%s) val=%g %s=1\n' % (
                tag, case.out, first, odir, case.out, last, odir) +
            'meas tran half_%s when v(n_%s)=%g %s=1\n' % (tag, case.out, case.vdd / 2, odir) +
            'let n_%s = length(time)\n' % tag +
            'echo "RES last_%s=$&last_%s edge_%s=$&edge_%s half_%s=$&half_%s n_%s=$&n_%s"\n' % (
                (tag,) * 8) + 'destroy all\n')


def edge_body(case, idir, tag, cap, stop, spacing, opts):
    odir, first, last = case.levels(idir)
    return ('alter @vin[pwl] = %s\n' % case.pwl(idir, spacing) + option(opts) +
            'tran %.9g %.9g 0 %.9g\n' % (cap, stop, cap) +
            'echo "TAG %s"\nrusage trantime\n' % tag +
            'meas tran d_%s trig v(n_%s) val=%g %s=1 targ v(n_%s) val=%g %s=1\n' % (
                tag, case.pin, case.vdd / 2, idir, case.out, case.vdd / 2, odir) +
            'meas tran s_%s trig v(n_%s) val=%g %s=1 targ v(n_%s) val=%g %s=1\n' % (
                tag, case.out, first, odir, case.out, last, odir) +
            'meas tran l_%s when v(n_%s)=%g %s=1\n' % (tag, case.out, last, odir) +
            'let n_%s = length(time)\n' % tag +
            'echo "RES d_%s=$&d_%s s_%s=$&s_%s l_%s=$&l_%s n_%s=$&n_%s"\n' % ((tag,) * 8) +
            'destroy all\n')


def plan(case, s, share, old=False):
    ramp, edge, last = case.ramp, s['edge'], s['last']
    if old:
        cap = min(ramp, edge) / 20 * share
        spacing = None
    else:
        cap = edge / 20 * share
        spacing = ramp / (20 / share) if ramp < edge else None
    stop = max(lead + ramp, last + 0.1 * edge) + 4 * cap
    return cap, stop, spacing


def study(case, fine=True, cost=False):
    rows = []
    body = ''
    for i, idir in enumerate(case.edges()):
        body += settle_body(case, idir, 'p%d' % i, deck_opts)
        body += settle_body(case, idir, 'r%d' % i, (1e-5, 7, 1e-14))
    s = run(case.name + '_settle', case, body)
    body = ''
    plans = {}
    for i, idir in enumerate(case.edges()):
        sp = {'edge': s['edge_p%d' % i], 'last': s['last_p%d' % i]}
        sr = {'edge': s['edge_r%d' % i], 'last': s['last_r%d' % i]}
        if sp['edge'] is None or sr['edge'] is None:
            continue
        pl = {
            'old': plan(case, sp, 1, True) + (deck_opts,),
            'plan': plan(case, sp, 1) + (plan_opts,),
            'ref': plan(case, sr, 0.25) + (ref_opts,),
            'check': plan(case, sp, 1 / 16) + (ref_opts,),
        }
        if cost:
            pl = {k: pl[k] for k in ('old', 'plan')}
        elif fine:
            cap, stop, spacing = plan(case, sr, 0.25 / 16)
            if stop / cap < 40000:
                pl['fine'] = (cap, stop + sp['edge'], spacing, fine_opts)
        plans[i] = (pl, sp, sr)
        for k, (cap, stop, spacing, opts) in pl.items():
            body += edge_body(case, idir, '%s%d' % (k, i), cap, stop, spacing, opts)
    e = run(case.name + '_edges', case, body)
    for i, (pl, sp, sr) in plans.items():
        sp['n'] = s.get('n_p%d' % i)
        sp['t'] = s.get('t_settle_p%d' % i)
        rows.append((case, case.edges()[i], pl, sp, sr, {k: (e.get('d_%s%d' % (k, i)),
                     e.get('s_%s%d' % (k, i)), e.get('l_%s%d' % (k, i)), e.get('n_%s%d' % (k, i)),
                     e.get('t_%s%d' % (k, i))) for k in pl}))
    return rows


def ratio(v, r):
    if v is None or r is None:
        return float('nan')
    return abs(v - r) / max(0.005 * abs(r), 0.2e-12)


def report(rows, against='check'):
    for case, idir, pl, sp, sr, res in rows:
        odir = case.levels(idir)[0]
        r = res[against]
        line = '%-34s in %-4s out %-4s ramp %8.1f edge %8.1f |' % (
            case.name, idir, odir, case.ramp * 1e12, sp['edge'] * 1e12)
        line += ' %s d %9.3f s %8.3f |' % (against, (r[0] or 0) * 1e12, (r[1] or 0) * 1e12)
        if r[1] and r[2]:
            line += ' settle edge/slew %.3f stop margin %.2f edge |' % (
                sp['edge'] / r[1], (pl['plan'][1] - r[2]) / r[1])
        for k in res:
            if k == against:
                continue
            v = res[k]
            if v[0] is None or v[1] is None:
                line += ' %s FAILED n %s |' % (k, v[3])
                continue
            line += ' %s %+.3f/%+.3f ps r %.2f/%.2f n %d |' % (
                k, (v[0] - r[0]) * 1e12, (v[1] - r[1]) * 1e12, ratio(v[0], r[0]),
                ratio(v[1], r[1]), v[3])
        print(line)
        sys.stdout.flush()


def carry(case):
    idir = 'rise'
    odir = case.levels(idir)[0]
    settle = ('alter @vin[pwl] = %s\n' % case.pwl(idir) +
              'tran %.9g %.9g\n' % (case.stop / 50, case.stop * 1.01) +
              'meas tran h when v(n_%s)=%g %s=1\n' % (case.out, case.vdd / 2, odir))
    cap = 555e-12 / 20
    edge = ('tran %.9g %.9g 0 %.9g\n' % (cap, lead + case.ramp + 4 * cap, cap) +
            'meas tran h when v(n_%s)=%g %s=1\n' % (case.out, case.vdd / 2, odir))
    def note(tag):
        return 'let n = length(time)\necho "RES %s_n=$&n %s_h=$&h"\ndestroy all\n' % (tag, tag)
    body = (settle + note('settle_first') +
            option(plan_opts) + edge + note('edge_option') +
            settle + note('settle_carried') +
            option(deck_opts) + settle + note('settle_reset') +
            edge + note('edge_reset'))
    a = run(case.name + '_carry', case, body)
    head = case.head
    case.head = head.replace('.option method=gear reltol=0.0001',
                             '.option method=gear reltol=1e-05 trtol=1 chgtol=1e-16')
    b = run(case.name + '_carry_deck', case, settle.split('meas')[0] + edge + note('edge_deck'))
    case.head = head
    for r in (a, b):
        for k, v in r.items():
            if k != 'wall':
                print('%-20s %s' % (k, v))


k = 'sky130_fd_sc_hd__'
sets = {
    'a21oi': [
        Case('ss', 'sm_a21oi_1', 'B1', 'Y', {'A1': 1, 'A2': 0}, 5, 0.0005),
        Case('tt', 'sm_a21oi_1', 'B1', 'Y', {'A1': 1, 'A2': 0}, 1.5, 0.0005),
    ],
}

arcs = {
    'inv_2': [('A', 'Y', {}, -1)],
    'nand2_1': [('B', 'Y', {'A': 1}, -1), ('A', 'Y', {'B': 1}, -1)],
    'a21oi_1': [('B1', 'Y', {'A1': 1, 'A2': 0}, -1), ('A1', 'Y', {'A2': 1, 'B1': 0}, -1)],
    'mux2_1': [('S', 'X', {'A0': 0, 'A1': 1}, 1), ('A0', 'X', {'S': 0, 'A1': 0}, 1)],
    'buf_8': [('A', 'X', {}, 1)],
    'ebufn_4': [('A', 'Z', {'TE_B': 0}, 1)],
    'tbuf_4': [('A', 'Z', {'EN': 1}, 1)],
}
loads = {
    'tt': {'inv_2': 0.331431, 'nand2_1': 0.166636, 'a21oi_1': 0.0741677, 'mux2_1': 0.173045,
           'buf_8': 5, 'ebufn_4': 0.22494 - 0.0052},
    'ss': {'inv_2': 0.704966, 'nand2_1': 0.319682, 'a21oi_1': 0.15565, 'mux2_1': 0.36851,
           'buf_8': 5, 'ebufn_4': 0.474951 - 0.0052},
    'ff': {'inv_2': 0.43397, 'nand2_1': 0.221568, 'a21oi_1': 0.101633, 'mux2_1': 0.230723,
           'buf_8': 5, 'ebufn_4': 0.302869 - 0.0052},
}


def cells(kind):
    for name in ('inv_2', 'nand2_1', 'a21oi_1', 'mux2_1', 'buf_8', 'ebufn_4'):
        own = 'tbuf_4' if name == 'ebufn_4' else name
        if kind == 'kit':
            yield name, k + name, arcs[name]
        else:
            yield name, 'sm_' + own, arcs[own]


def grid_set(kind, which, only=None):
    out = []
    for corner in ('tt', 'ss', 'ff'):
        for twin, cell, arcl in cells(kind):
            if only and twin not in only:
                continue
            heavy = loads[corner][twin]
            light = 0.0005
            for pin, o, state, sense in arcl:
                if which == 'slow':
                    out.append(Case(corner, cell, pin, o, state, 5, light, sense))
                elif which == 'fast':
                    out.append(Case(corner, cell, pin, o, state, 0.01, heavy, sense))
                elif which == 'middle':
                    out.append(Case(corner, cell, pin, o, state, 0.0794, heavy / 30, sense))
                    out.append(Case(corner, cell, pin, o, state, 0.224, heavy / 10, sense))
    return out


for kind in ('kit', 'own'):
    for which in ('slow', 'fast', 'middle'):
        sets[kind + '_' + which] = grid_set(kind, which)
sets['a21oi_scan'] = [
    Case(corner, cell, 'B1', 'Y', state, slew, load)
    for corner in ('ss', 'ff')
    for cell in ('sm_a21oi_1', k + 'a21oi_1')
    for state in ({'A1': 1, 'A2': 0}, {'A1': 0, 'A2': 1})
    for slew in (1.77477, 3.38738, 5)
    for load in (0.0005, 0.0009, 0.0013)]
sets['settle'] = [
    Case(corner, 'sm_' + cell, pin, o, state, 5, 0.0005, sense)
    for corner in ('tt', 'ss', 'ff')
    for cell in ('buf_8', 'mux2_1', 'tbuf_4')
    for pin, o, state, sense in arcs[cell][:1]]
sets['kit_slow_ebufn'] = grid_set('kit', 'slow', ['ebufn_4'])

slews = [0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0]
grids = {
    'buf_8': ('ss', 'sm_buf_8', [0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5]),
    'a21oi_1': ('ss', 'sm_a21oi_1', [0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662,
                                      0.0597886, 0.15565]),
    'inv_2': ('ss', 'sm_inv_2', [0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688,
                                  0.210524, 0.704966]),
}


def cost(twin):
    corner, cell, grid = grids[twin]
    pin, o, state, sense = arcs[twin][0]
    points = [(a, b) for a in slews for b in grid]
    points += [((slews[i] + slews[i + 1]) / 2, (grid[j] + grid[j + 1]) / 2)
               for i in range(6) for j in range(6)]
    total = {'settle': [0, 0.0], 'old': [0, 0.0], 'plan': [0, 0.0]}
    worst = {'old': 0, 'plan': 0}
    for slew, load in points:
        for case_, idir, pl, sp, sr, res in study(Case(corner, cell, pin, o, state, slew, load, sense),
                                                  cost=True):
            total['settle'][0] += sp['n']
            total['settle'][1] += sp['t']
            for k in ('old', 'plan'):
                total[k][0] += res[k][3]
                total[k][1] += res[k][4]
                worst[k] = max(worst[k], res[k][3])
    print('%s %s %s to %s, %d points, two edges each' % (cell, corner, pin, o, len(points)))
    for k, (n, t) in total.items():
        print('  %-6s time points %8d  transient cpu %7.2f s%s' % (
            k, n, t, '  largest run %d' % worst[k] if k in worst else ''))
    sys.stdout.flush()


def passes(limit):
    rows = []
    for p in range(1, limit + 1):
        intervals = 6 * 2 ** (p - 1)
        grid = (intervals + 1) ** 2
        centres = sum((6 * 2 ** q) ** 2 for q in range(p))
        rows.append((p, intervals + 1, grid, centres, grid + centres))
    return rows


if __name__ == '__main__':
    if sys.argv[1] == 'passes':
        print('every interval split in every pass (a jump across the whole table)')
        print('pass  indexes  grid points  centres so far  points')
        for row in passes(6):
            print('%4d %8d %12d %15d %7d' % row)
        sys.exit()
    if sys.argv[1] == 'cost':
        for twin in sys.argv[2:]:
            cost(twin)
        sys.exit()
    if sys.argv[1] == 'carry':
        carry(sets['a21oi'][0])
        sys.exit()
    for name in sys.argv[1:]:
        print('== ' + name)
        for case in sets[name]:
            report(study(case), 'check')
