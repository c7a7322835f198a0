# reads the ebufn_4 three_state_disable grid and values from the kit liberty at run time
import os, re, sys

names = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


def cell_text(corner):
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                        f"sky130_fd_sc_hd__{names[corner]}.lib")
    text = open(path).read()
    start = text.index('cell ("sky130_fd_sc_hd__ebufn_4")')
    return text[start:text.index('cell ("', start + 10)]


def numbers(s):
    return [float(x) for x in re.findall(r"-?[0-9.]+(?:e-?[0-9]+)?", s)]


def disable(corner):
    cell = cell_text(corner)
    pin = cell[cell.index('pin ("Z")'):]
    zcap = float(re.search(r"capacitance : ([0-9.]+);", pin).group(1))
    block = pin[:pin.index('timing_type : "three_state_disable"')]
    block = block[block.rindex("timing ()"):]
    tables = {}
    for kind in ("cell_fall", "cell_rise"):
        t = block[block.index(kind):]
        i1 = numbers(re.search(r'index_1\("([^"]*)"\)', t).group(1))
        i2 = numbers(re.search(r'index_2\("([^"]*)"\)', t).group(1))
        values = numbers(re.search(r'values\((.*?)\);', t, re.S).group(1))
        tables[kind] = (i1, i2, [values[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))])
    return zcap, tables


if __name__ == "__main__":
    zcap, tables = disable(sys.argv[1])
    i1, i2, _ = tables["cell_fall"]
    print(",".join(f"{x:g}" for x in i1))
    print(",".join(f"{(x - zcap) * 1e-12:.6g}" for x in i2))
    print(zcap)
