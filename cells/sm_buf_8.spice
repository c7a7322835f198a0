* sm_buf_8: X = A, an inverter of two fingers driving an output inverter of seven
.subckt sm_buf_8 A X VPWR VGND VPB VNB
xmpa1 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpa2 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmna1 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmna2 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmpx1 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpx2 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpx3 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpx4 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpx5 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpx6 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpx7 X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmnx1 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmnx2 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmnx3 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmnx4 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmnx5 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmnx6 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmnx7 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends sm_buf_8
