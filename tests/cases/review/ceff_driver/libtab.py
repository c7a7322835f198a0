import re, numpy as np, math
def cell_text(corner, cell):
    text = open(f'../lib/sm_cells__{corner}.lib').read()
    s = text.find(f'cell ("{cell}")'); e = text.find('cell (', s + 10)
    return text[s:e if e > 0 else None]
def pin_cap(corner, cell, pin):
    c = cell_text(corner, cell); i = c.find(f'pin ("{pin}")')
    return float(re.search(r'capacitance : ([0-9.eE+-]+);', c[i:]).group(1))
def arcs(corner, cell):
    c = cell_text(corner, cell); out = {}
    for m in re.finditer(r'timing \(\) \{', c):
        blk = c[m.start():]
        rp = re.search(r'related_pin : "([^"]+)"', blk).group(1)
        # up to the next timing
        nxt = blk.find('timing ()', 10); blk = blk[:nxt if nxt > 0 else None]
        tabs = {}
        for name in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
            i = blk.find(name + ' (')
            if i < 0: continue
            b = blk[i:blk.find('}', i)]
            nums = lambda key: np.array([float(x) for x in re.search(key + r'\("([^"]*)"\)', b).group(1).split(',')])
            vals = re.search(r'values\((.*?)\);', b, re.S).group(1)
            tabs[name] = (nums('index_1'), nums('index_2'), np.array([[float(x) for x in r.split(',')] for r in re.findall(r'"([^"]*)"', vals)]))
        out[rp] = tabs
    return out
def value(t, s, c):
    i1, i2, v = t
    i = min(max(np.searchsorted(i1, s, 'right') - 1, 0), len(i1) - 2)
    j = min(max(np.searchsorted(i2, c, 'right') - 1, 0), len(i2) - 2)
    ts = (s - i1[i]) / (i1[i+1] - i1[i]); tl = (c - i2[j]) / (i2[j+1] - i2[j])
    row = lambda r: v[r, j] + tl * (v[r, j+1] - v[r, j])
    return row(i) + ts * (row(i+1) - row(i))
def A(vk, v):
    if v <= vk: return v
    # s = 2y - y^2, y=(1-v)/(1-vk): integral dv/s = (1-vk) * int dy/(y(2-y)) = (1-vk)/2 * ln(y/(2-y)) ...
    y0, y = 1.0, (1 - v) / (1 - vk)
    f = lambda y: 0.5 * math.log(y / (2 - y))
    return vk + (1 - vk) * (f(y0) - f(y))
def ratio(vk): return (A(vk, .8) - A(vk, .2)) / A(vk, .5)
