* made-up subckt line for the three-state check's deck tests; it holds no devices
.subckt made_up_tbuf A TE_B VGND VNB VPB VPWR Z
.ends
