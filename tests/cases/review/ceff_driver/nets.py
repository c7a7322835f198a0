import json, sys
sys.path.insert(0, 'inputs')
from plan import tree as sweep_tree
CAPS = json.load(open('pincaps.json'))
RS = {'tt_025C_1v80': {'met1': .125, 'met2': .125, 'li1': 12.8}, 'ss_100C_1v60': {'met1': .145, 'met2': .145, 'li1': 17.0}, 'ff_n40C_1v95': {'met1': .105, 'met2': .105, 'li1': 9.2}}
CA = {'met1': (25.7784e-6, 40.567e-6), 'met2': (16.9423e-6, 37.759e-6), 'li1': (36.9866e-6, 40.697e-6)}
def stage_text(edge, slew, cap, res, outs):
    t = [f'edge {edge}', f'slew {float(slew)!r}', f'nodes {len(cap)}']
    t += [f'cap {k} {float(c)!r}' for k, c in enumerate(cap)]
    t += [f'res {a} {b} {float(r)!r}' for a, b, r in res]
    t += [f'out {n} {k}' for n, k in outs]
    return '\n'.join(t) + '\nend\n'
def sweep_net(corner, kohm, far, yl):
    cap, res = sweep_tree(corner, kohm, far, yl)
    return list(cap), res, [('far', len(cap) - 1)]
def route_net(corner, name):
    # segments as (from, to, layer, length, width, sections); pi sections
    if name == 'an':
        segs = [('drv', 'an1', 'met1', 6.0, .14, 1), ('an1', 'nand', 'met1', 3.5, .14, 1), ('an1', 'aoi', 'met1', 5.0, .14, 1)]
        loads = {'nand': CAPS[corner]['sm_nand2_1:A'], 'aoi': CAPS[corner]['sm_a21oi_1:B1']}
    else:
        segs = [('drv', 'm1', 'met1', 12.0, .14, 1), ('m1', 'bufA', 'met2', 60.0, .14, 4), ('m1', 'tbuf', 'met1', 9.0, .14, 1)]
        loads = {'bufA': CAPS[corner]['sm_buf_8:A'], 'tbuf': CAPS[corner]['sm_tbuf_4:A']}
    idx = {'drv': 0}; cap = [0.0]; res = []
    def node(n):
        if n not in idx: idx[n] = len(cap); cap.append(0.0)
        return idx[n]
    for a, b, layer, length, width, sec in segs:
        r = RS[corner][layer] * length / width / 1000
        c = CA[layer][0] * length * width + CA[layer][1] * 2 * length
        prev = node(a)
        for k in range(sec):
            nxt = node(b) if k == sec - 1 else node(f'{b}_{k}')
            cap[prev] += c / sec / 2; cap[nxt] += c / sec / 2; res.append((prev, nxt, r / sec)); prev = nxt
    for n, c in loads.items(): cap[idx[n]] += c
    return cap, res, [(n, idx[n]) for n in loads]
