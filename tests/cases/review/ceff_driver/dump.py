import csv, sys
sys.path.insert(0, 'tests/cases/review/ceff')
from plan import tables
for corner in ('tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95'):
    tab = tables(corner)
    with open(f'build/review_ceff2/inputs/tab_{corner}.txt', 'w') as f:
        for name in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
            i1, i2, v = tab[name]
            f.write(f'{name} {len(i1)} {len(i2)}\n' + ' '.join(map(str, i1.tolist())) + '\n' + ' '.join(map(str, i2.tolist())) + '\n')
            for r in v: f.write(' '.join(map(str, r.tolist())) + '\n')
    rows = [r for r in csv.DictReader(open(f'build/ceff/sizing_{corner}.csv')) if r['d_ngspice_ns']]
    with open(f'build/review_ceff2/inputs/pts_{corner}.txt', 'w') as f:
        for r in rows:
            f.write(' '.join([r['r_kohm'], r['far_ff'], r['edge'], r['input_slew_ns'], r['y_load_pf'], r['d_ngspice_ns'], r['far_slew_ns'], r['near_ngspice_ns'], r['ceff_pf'] or 'nan', r['total_pf']]) + '\n')
