# the library description without pull_kohm in [deck]
[own]
library = "sm_cells"

[twins]
library = "sm_twins"
netlist = "tests/cases/tristate/made_up_tbuf.spice"

[deck]
settle_ns = 0.2
settle_kohm = 6.0

[[cell]]
name = "made_up_tbuf"
netlist = "tests/cases/tristate/made_up_tbuf.spice"
