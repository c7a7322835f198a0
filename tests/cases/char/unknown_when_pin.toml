[own]
library = "sm_cells"

[twins]
library = "sm_twins"
netlist = "cells/sm_inv_2.spice"

[deck]
settle_ns = 0.2
settle_kohm = 10.0
edge_kohm = 0.5
edge_gain = 20.0

[[cell]]
name = "sm_badmux_1"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__mux2_1"
area = 11.2608
pins = ["A0", "A1", "S", "X"]
function = { X = "(A0&!S)|(A1&S)" }
when = { S = ["!A0&A1", "!A0&Q"] }
