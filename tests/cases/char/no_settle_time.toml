[own]
library = "sm_cells"

[twins]
library = "sm_twins"
netlist = "cells/sm_inv_2.spice"

[deck]
settle_kohm = 10.0
edge_kohm = 0.5
edge_gain = 20.0

[[cell]]
name = "sm_nosettle_1"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__inv_2"
area = 3.7536

pins = ["A", "B", "Y"]
function = { Y = "!(A&B)" }
