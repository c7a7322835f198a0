* sm_inv_2: Y = !A, one finger of each device
.subckt sm_inv_2 A Y VPWR VGND VPB VNB
xmn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ends sm_inv_2
