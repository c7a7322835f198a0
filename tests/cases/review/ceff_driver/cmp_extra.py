import re, subprocess
for l in open('extra.list'):
    name, corner, kohm, far, yl, edge, si = l.split()
    ng = dict(kv.split('=') for kv in re.search(r'RESULT (.*)', open(f'runs/{name}.sp.log').read()).group(1).split())
    ng = {k: float(v) * 1e9 for k, v in ng.items()}
    out = subprocess.run(['./nl2', f'inputs/tab_{corner}.txt', f'st_{name}.net', 'ceff', '0.0002'], capture_output=True, text=True).stdout
    outw = subprocess.run(['./nl2w', f'inputs/tab_{corner}.txt', f'st_{name}.net', 'ceff', '0.0002'], capture_output=True, text=True).stdout
    head, tail = out.split('|'); h = head.split(); d = {h[i]: h[i + 1] for i in range(1, len(h) - 1, 2)}
    t = tail.split(); tw = outw.split('|')[1].split()
    dn = ng['far'] - ng['in']; sn = abs(ng['high'] - ng['low']); nn = ng['near'] - ng['in']
    tot = float(d['dtotal']); ce = float(d['dceff'])
    print(f"{corner} {kohm}k {far}fF Y {yl} {edge} si {si}: ceff {float(d['ceff'])*1e3:.1f}fF steps {d['steps']} ton {d['ton']} fail {d['fail']} | far D {float(t[4])*1e3:.1f}/{dn*1e3:.1f}ps {100*(float(t[4])-dn)/dn:+.1f}% "
          f"(wide ton bracket {100*(float(tw[4])-dn)/dn:+.1f}%) S {float(t[5])*1e3:.1f}/{sn*1e3:.1f} {100*(float(t[5])-sn)/sn:+.1f}% (wide {100*(float(tw[5])-sn)/sn:+.1f}%) near {100*(float(t[1])-nn)/nn:+.1f}% | sep(step5) {100*(tot-ce)/dn:.1f}%")
