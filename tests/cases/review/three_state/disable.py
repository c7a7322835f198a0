# writes an ebufn_4 disable deck: te_b rises, pull switched on at the ramp start, all points in one ngspice process
import sys

corner, pulls, slews, loads = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4]
vdd = {"tt": 1.8, "ss": 1.6, "ff": 1.95}[corner]
pulls = [float(x) for x in pulls.split(",")]
slews = [float(x) * 1e-9 for x in slews.split(",")]
loads = [float(x) for x in loads.split(",")]

lines = [
    "ebufn_4 disable edges with a switched pull",
    ".include corner.sp",
    ".include cells.sp",
    ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 num_threads=1",
    "vdd vpwr 0 {vdd}",
    "va a 0 0",
    "vte te_b 0 pwl(0 0 1p 0 2p {vdd})",
    "von on 0 pwl(0 0 1p 0 1.1p 1)",
    "vrail rail 0 0",
    "vr rr 0 1000",
    "bpull z rail i = v(on)*(v(z)-v(rail))/v(rr)",
    "cl z 0 1f",
    "x1 a te_b 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_4",
    ".control",
]
for r in pulls:
    for slew in slews:
        ramp = slew / 0.6
        for load in loads:
            for edge in ("fall", "rise"):
                a, rail = (vdd, 0.0) if edge == "fall" else (0.0, vdd)
                stop = 1e-12 + ramp + max(0.6 * r * (load + 12e-15), 0.3e-9)
                tmax = ramp / 20
                lines += [
                    f"alter vr dc = {r}",
                    f"alter va dc = {a}",
                    f"alter vrail dc = {rail}",
                    f"alter cl = {load}",
                    f"alter @vte[pwl] = [ 0 0 1e-12 0 {1e-12 + ramp} {vdd} ]",
                    f"tran 1e-13 {stop} 0 {tmax}",
                ]
                if edge == "fall":
                    target = f"targ v(z) val={0.9 * vdd} fall=1"
                else:
                    target = f"targ v(z) val={0.1 * vdd} rise=1"
                lines += [
                    f"meas tran d trig v(te_b) val={vdd / 2} rise=1 {target}",
                    f"meas tran zmid find v(z) when v(te_b)={vdd / 2} rise=1",
                    f"echo res {corner} {r:g} {edge} {slew * 1e9:g} {load * 1e15:g} $&d $&zmid",
                    "destroy all",
                ]
lines += [".endc", ".end"]
print("\n".join(lines))
