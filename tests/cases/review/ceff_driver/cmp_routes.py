import re, subprocess, sys
shape = sys.argv[1] if len(sys.argv) > 1 else '-1'
for l in open('routes.list'):
    name, corner, net, edge, slew = l.split()
    cp = 'sm_inv_2_A' if net == 'an' else 'sm_mux2_1_A0'
    out = subprocess.run(['./nl2', f'tab_{cp}_{corner}.txt', f'st_{name}.net', 'ceff', '0.0002', shape], capture_output=True, text=True).stdout
    log = open(f'runs/{name}.sp.log').read()
    m = re.search(r'RESULT (.*)', log).group(1); ng = dict(kv.split('=') for kv in m.split())
    ng = {k: float(v) * 1e9 for k, v in ng.items()}
    head, tail = out.split('|'); h = head.split(); d = {h[i]: h[i + 1] for i in range(1, len(h) - 1, 2)}
    t = tail.split()
    line = f'{name:34s} total {float(d["total"])*1e3:.2f}fF ceff {float(d["ceff"])*1e3:.2f} ratio {float(d["ratio"]):.3f} vk {float(d["vk"]):.3f} fail {d["fail"]}'
    if len(t) > 3:
        vals = {t[i]: (float(t[i + 1]), float(t[i + 2])) for i in range(0, len(t), 3)}
        for s, (t50, sl) in vals.items():
            if s == 'near': continue
            dn = ng[s] - ng['in']; sn = ng[s + '_h'] - ng[s + '_l']
            line += f' | {s} D {t50*1e3:.1f}/{dn*1e3:.1f}ps {100*(t50-dn)/dn:+.1f}% S {sl*1e3:.1f}/{sn*1e3:.1f} {100*(sl-sn)/sn:+.1f}%'
        line += f' | table(total) {float(d["dtotal"])*1e3:.1f}ps'
    else:
        s = 'nand' if net == 'an' else 'bufA'; dn = ng[s] - ng['in']
        line += f' | ngspice {s} {dn*1e3:.1f}ps, table(total) {float(d["dtotal"])*1e3:.1f}ps {100*(float(d["dtotal"])-dn)/dn:+.1f}%'
    print(line)
