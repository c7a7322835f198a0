# median of |own - kit| / |kit| over both disable tables, per pull candidate
import os, statistics, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

corner, path = sys.argv[1], sys.argv[2]
zcap, tables = kit.disable(corner)
rows = {}
cpu = None
for line in open(path):
    f = line.split()
    if f[0] == "cpu_s":
        cpu = f[1]
        continue
    r, edge, slew, load = f[2], f[3], float(f[4]), float(f[5])
    delay = float(f[6]) * 1e9 if len(f) > 6 else None
    rows.setdefault(r, []).append((edge, slew, load, delay, f[7] if len(f) > 7 else None))
print(f"{corner} ngspice cpu {cpu} s for {sum(len(v) for v in rows.values())} edges")
for r, items in rows.items():
    errors, missing, worst = [], 0, None
    for edge, slew, load, delay, zmid in items:
        i1, i2, values = tables["cell_fall" if edge == "fall" else "cell_rise"]
        k = min(range(len(i1)), key=lambda j: abs(i1[j] - slew))
        m = min(range(len(i2)), key=lambda j: abs((i2[j] - zcap) * 1000 - load))
        ref = values[k][m]
        if delay is None:
            missing += 1
            continue
        errors.append(abs(delay - ref) / abs(ref))
    corners = {}
    for edge, slew, load, delay, zmid in items:
        if (slew in (min(x[1] for x in items), max(x[1] for x in items))
                and load in (min(x[2] for x in items), max(x[2] for x in items))):
            corners[(edge, slew, load)] = (delay, zmid)
    med = statistics.median(errors) if errors else float("nan")
    print(f"  pull {float(r)/1000:g} kohm: median {med*100:.1f} %, missing {missing}, "
          + "; ".join(f"{e} {s:g}ns {l:g}fF {d if d is None else round(d*1000,1)}ps z@mid {z}"
                      for (e, s, l), (d, z) in sorted(corners.items())))
