* sm_tbuf_4: Z = A while EN is high and floats while EN is low, a clocked inverter on the
* inverted A with the data devices nearest Z, three fingers in each position of the stack; an
* enable device next to Z would share the charge of its stack node with Z as the output turns on
.subckt sm_tbuf_4 A EN Z VPWR VGND VPB VNB
xmpa a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmna a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmpe en_bar EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xmne en_bar EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
xmpe1 up en_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
xmpe2 up en_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
xmpe3 up en_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
xmpz1 Z a_bar up VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
xmpz2 Z a_bar up VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
xmpz3 Z a_bar up VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
xmnz1 Z a_bar down VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmnz2 Z a_bar down VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmnz3 Z a_bar down VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmne1 down EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmne2 down EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmne3 down EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends sm_tbuf_4
