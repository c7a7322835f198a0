* sm_nand2_1: Y = !(A&B), A nearest the output in the series stack
.subckt sm_nand2_1 A B Y VPWR VGND VPB VNB
xmpa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
xmpb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
xmna Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmnb mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends sm_nand2_1
