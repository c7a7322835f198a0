# the library with the cells planned next, for the Verilog models' tests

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
name = "sm_inv_2"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__inv_2"
area = 3.7536
pins = ["A", "Y"]
function = { Y = "!A" }

[[cell]]
name = "sm_nand2_1"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__nand2_1"
area = 3.7536
pins = ["A", "B", "Y"]
function = { Y = "!(A&B)" }

[[cell]]
name = "sm_a21oi_1"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__a21oi_1"
area = 5.0048
pins = ["A1", "A2", "B1", "Y"]
function = { Y = "!((A1&A2)|B1)" }

[[cell]]
name = "sm_mux2_1"
netlist = "cells/sm_inv_2.spice"
twin = "sky130_fd_sc_hd__mux2_1"
area = 11.2608
pins = ["A0", "A1", "S", "X"]
function = { X = "(A0&!S)|(A1&S)" }
