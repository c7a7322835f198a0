# Three routed nets of the block for the parasitics tests. The lengths are chosen for the tests and are not
# the block's layout.
[technology]
tt_025C_1v80 = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
ss_100C_1v60 = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef"
ff_n40C_1v95 = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef"

# short
[[net]]
name = "an"
driver = "u_inv:Y"

[[net.segment]]
from = "u_inv:Y"
to = "an:1"
layer = "met1"
length_um = 4.0
width_um = 0.14

[[net.segment]]
from = "an:1"
to = "u_nand:A"
layer = "met1"
length_um = 2.5
width_um = 0.14

[[net.segment]]
from = "an:1"
to = "u_aoi:B1"
layer = "met1"
length_um = 7.0
width_um = 0.14

# two branches of unequal length
[[net]]
name = "m"
driver = "u_mux:X"

[[net.segment]]
from = "u_mux:X"
to = "m:1"
layer = "met1"
length_um = 8.0
width_um = 0.14

[[net.segment]]
from = "m:1"
to = "u_drv:A"
layer = "met2"
length_um = 45.0
width_um = 0.14
sections = 3

[[net.segment]]
from = "m:1"
to = "u_tbuf:A"
layer = "met1"
length_um = 6.0
width_um = 0.14

# a ladder of 20 sections with a far-end plate at the port
[[net]]
name = "y_drv"
driver = "u_drv:X"

[[net.segment]]
from = "u_drv:X"
to = "y_drv:1"
layer = "met1"
length_um = 3.0
width_um = 0.14

[[net.segment]]
from = "y_drv:1"
to = "Y"
layer = "li1"
length_um = 8.0
width_um = 0.17
sections = 20

[[net.load]]
node = "Y"
capacitance_ff = 100.0
