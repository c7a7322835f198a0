# the sweep's points as nl2 stages
import sys; sys.path.insert(0, '.')
from nets import *
corner = sys.argv[1]
rows = [l.split() for l in open(f'inputs/pts_{corner}.txt')]
with open(f'sweep_{corner}.net', 'w') as f, open(f'sweep_{corner}.ref', 'w') as g:
    for r in rows:
        kohm, far, edge, si, yl = float(r[0]), float(r[1]), r[2], float(r[3]), float(r[4])
        cap, res, outs = sweep_net(corner, kohm, far, yl)
        f.write(stage_text(edge, si, cap, res, outs)); g.write(' '.join(r) + '\n')
