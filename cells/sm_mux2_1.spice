* sm_mux2_1: X = (A0&!S)|(A1&S), an inverting mux stage with the data gates nearest its output, then an inverter
.subckt sm_mux2_1 A0 A1 S X VPWR VGND VPB VNB
xmps s_bar S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
xmns s_bar S VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
xmpa0 inner A0 zero_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
xmps0 zero_up S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
xmpa1 inner A1 one_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
xmps1 one_up s_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
xmna0 inner A0 zero_down VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
xmns0 zero_down s_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
xmna1 inner A1 one_down VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
xmns1 one_down S VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
xmpx X inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
xmnx X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends sm_mux2_1
