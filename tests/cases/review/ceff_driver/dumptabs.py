from libtab import *
import json
caps = {}
for corner in ('tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95'):
    for cell, pin in (('sm_inv_2', 'A'), ('sm_mux2_1', 'A0'), ('sm_buf_8', 'A')):
        t = arcs(corner, cell)[pin]
        with open(f'tab_{cell}_{pin}_{corner}.txt', 'w') as f:
            for name in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
                i1, i2, v = t[name]
                f.write(f'{name} {len(i1)} {len(i2)}\n' + ' '.join(map(repr, i1.tolist())) + '\n' + ' '.join(map(repr, i2.tolist())) + '\n')
                for r in v: f.write(' '.join(map(repr, r.tolist())) + '\n')
        print(corner, cell, pin, 'slew index', t['cell_rise'][0][0], t['cell_rise'][0][-1], 'load index', t['cell_rise'][1][0], t['cell_rise'][1][-1])
    caps[corner] = {k: pin_cap(corner, *k.split(':')) for k in ('sm_nand2_1:A', 'sm_a21oi_1:B1', 'sm_buf_8:A', 'sm_tbuf_4:A')}
json.dump(caps, open('pincaps.json', 'w'), indent=1); print(caps)
