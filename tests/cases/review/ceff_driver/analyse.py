import re, collections
def parse(fn):
    out = []
    for l in open(fn):
        head, tail = l.split('|')
        h = head.split(); d = {h[i]: h[i + 1] for i in range(1, len(h) - 1, 2)}; d['edge'] = h[0]
        t = tail.split(); 
        if t: d['near'] = float(t[1]); d['near_slew'] = float(t[2]); d['far'] = float(t[4]); d['far_slew'] = float(t[5])
        out.append(d)
    return out
for c in ('tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95'):
    ref = [l.split() for l in open(f'sweep_{c}.ref')]
    runs = {m: parse(f'sw_{c}_{m}.txt') for m in ('ceff_0.0002', 'total_0.0002', 'ceff_0.001', 'ceff_0.005', 'ceff_0.02')}
    base = runs['ceff_0.0002']
    e = [(b['far'] - float(r[5])) / float(r[5]) for b, r in zip(base, ref)]
    es = [(b['far_slew'] - float(r[6])) / float(r[6]) for b, r in zip(base, ref)]
    et = [(b['far'] - float(r[5])) / float(r[5]) for b, r in zip(runs['total_0.0002'], ref)]
    en = [(b['near'] - float(r[7])) / float(r[7]) for b, r in zip(base, ref)]
    ent = [(b['near'] - float(r[7])) / float(r[7]) for b, r in zip(runs['total_0.0002'], ref)]
    shift = [(t['far'] - b['far']) / float(r[5]) for b, t, r in zip(base, runs['total_0.0002'], ref)]
    sep = [(float(b['dtotal']) - float(b['dceff'])) / float(r[5]) for b, r in zip(base, ref)]
    print(c, 'far delay %+.1f..%+.1f%%' % (100*min(e), 100*max(e)), 'far slew %+.1f..%+.1f%%' % (100*min(es), 100*max(es)),
          'near %+.1f..%+.1f%%' % (100*min(en), 100*max(en)))
    print('   fit at total: far %+.1f..%+.1f%%, near %+.1f..%+.1f%%; far shift total-vs-ceff %+.1f..%+.1f%% of ngspice; step-5 separation %.1f..%.1f%%' % (
        100*min(et), 100*max(et), 100*min(ent), 100*max(ent), 100*min(shift), 100*max(shift), 100*min(sep), 100*max(sep)))
    for m in ('ceff_0.001', 'ceff_0.005', 'ceff_0.02'):
        dd = [(x['far'] - b['far']) / b['far'] for x, b in zip(runs[m], base) if 'far' in x]
        ds = [(x['far_slew'] - b['far_slew']) / b['far_slew'] for x, b in zip(runs[m], base) if 'far' in x]
        dn = [(x['near'] - b['near']) / b['near'] for x, b in zip(runs[m], base) if 'far' in x]
        i = max(range(len(dd)), key=lambda k: abs(dd[k]))
        print('   h=%s: far t50 %+.2f..%+.2f%%, far slew %+.2f..%+.2f%%, near %+.2f..%+.2f%% (worst at %s)' % (m[5:], 100*min(dd), 100*max(dd), 100*min(ds), 100*max(ds), 100*min(dn), 100*max(dn), ' '.join(ref[i][:5])))
    st = collections.Counter(b['steps'] for b in base); print('   illinois steps', dict(st), 'max |ceff-tight|/tight %.3g%%' % (100*max(abs(float(b['ceff'])-float(b['tight']))/float(b['tight']) for b in base)))
