import csv
for corner in ('tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95'):
    rows = [r for r in csv.DictReader(open(f'build/ceff/sizing_{corner}.csv')) if r['d_total_ns']]
    plan = {}
    for line in open(f'plan_{corner[:2]}.txt'):
        w = line.split()
        if len(w) > 5 and w[0][0].isdigit(): plan[(w[0], w[1], w[2], w[3], w[4])] = float(line.split('|')[6].split()[0]) / 1e3
    for cand in (('0.75', '120'),):
        least, perfect = (9, None), (9, None)
        for r in rows:
            if (r['r_kohm'], r['far_ff']) != cand: continue
            key = (r['r_kohm'], r['far_ff'], r['edge'], f"{float(r['input_slew_ns']):.4f}", f"{float(r['y_load_pf']):.4f}")
            dn, dt = float(r['d_ngspice_ns']), float(r['d_total_ns'])
            s = (dt - plan[key]) / dn
            if s < least[0]: least = (s, key, plan[key], dt, dn)
            if (dt - dn) / dn < perfect[0]: perfect = ((dt - dn) / dn, key)
        print(corner, cand, f'plan {least[0]*100:.1f}%', least[1:], f'ngspice-equal {perfect[0]*100:.1f}%', perfect[1])
