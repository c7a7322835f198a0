# The kit's three-state buffer entered with Z as a plain output, so that make bench can time one
# side state of its data arc with smchar sample, which takes no three-state output. settle_kohm is
# taken above the output resistance that its ss slews at its largest load give, and settle_ns above
# the delay of a cell of two stages at ss.

[own]
library = "sm_bench"

[twins]
library = "sm_bench"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

[deck]
settle_ns = 0.2
edge_kohm = 0.5
edge_gain = 20.0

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
