# The kit cells whose characterisation is not built yet, entered as cells of their own so that
# make bench can time one side state of each with the decks of the built cells. settle_kohm is
# taken above the output resistance that each cell's ss slews at its largest load give, and
# settle_ns above the delay of a cell of two stages at ss.

[own]
library = "sm_bench"

[twins]
library = "sm_bench"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

[deck]
settle_ns = 0.2
edge_kohm = 0.5
edge_gain = 20.0

[[cell]]
name = "sky130_fd_sc_hd__buf_8"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
twin = "sky130_fd_sc_hd__buf_8"
area = 15.0144
settle_ns = 1.0
settle_kohm = 2.5
pins = ["A", "X"]
function = { X = "A" }

# Z as a plain output, timed with the driver enabled
[[cell]]
name = "sky130_fd_sc_hd__ebufn_4"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
twin = "sky130_fd_sc_hd__ebufn_4"
area = 16.2656
settle_ns = 1.0
settle_kohm = 10.0
pins = ["A", "TE_B", "Z"]
function = { Z = "A" }
