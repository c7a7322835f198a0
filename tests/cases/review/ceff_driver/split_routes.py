import sys
tabs = {}
lines = open('routes.list').read().split('\n')[:-1]
stages = open('routes.net').read().split('end\n')[:-1]
for l, s in zip(lines, stages):
    name, corner, net, edge, slew = l.split()
    cellpin = 'sm_inv_2_A' if net == 'an' else 'sm_mux2_1_A0'
    open(f'st_{name}.net', 'w').write(s + 'end\n')
