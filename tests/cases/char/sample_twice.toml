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

[sample]
tt_025C_1v80 = ["sm_inv_2", "sm_inv_2"]

[[cell]]
name = "sm_inv_2"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__inv_2"
area = 3.7536
pins = ["A", "Y"]
function = { Y = "!A" }
