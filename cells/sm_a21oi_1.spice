* sm_a21oi_1: Y = !((A1&A2)|B1), A1 nearest the output in the pull-down stack and B1 in the pull-up
.subckt sm_a21oi_1 A1 A2 B1 Y VPWR VGND VPB VNB
xmpb1 Y B1 upper VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpa1 upper A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmpa2 upper A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
xmna1 Y A1 stack VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmna2 stack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
xmnb1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
.ends sm_a21oi_1
