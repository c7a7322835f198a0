*SPEF "IEEE 1481-1998"
*DESIGN "sampledmacro"
*DATE "not recorded, so that the file is reproducible"
*VENDOR "sampledmacro"
*PROGRAM "smviews"
*VERSION "1"
*DESIGN_FLOW "MISSING_NETS" "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// corner tt_025C_1v80
// routed nets: an m, as the tt SPEF of smviews states them; y_drv is left out
// all other nets are ideal

*PORTS
A I
B I
S I
EN I
Y O
Z O

*D_NET an 1.228773152
*CONN
*I u_inv:Y O
*I u_nand:A I
*I u_aoi:B1 I
*CAP
1 u_inv:Y 0.254228928
2 u_nand:A 0.148300208
3 u_aoi:B1 0.21185744
4 an:1 0.614386576
*RES
1 u_inv:Y an:1 5.35714285714
2 an:1 u_nand:A 3.125
3 an:1 u_aoi:B1 4.46428571429
*END

*D_NET m 6.452997816
*CONN
*I u_mux:X O
*I u_drv:A I
*I u_tbuf:A I
*CAP
1 u_mux:X 0.508457856
2 u_drv:A 0.584174415
3 u_tbuf:A 0.381343392
4 m:1 1.473975663
5 m:2 1.16834883
6 m:3 1.16834883
7 m:4 1.16834883
*RES
1 u_mux:X m:1 10.7142857143
2 m:1 m:2 13.3928571429
3 m:2 m:3 13.3928571429
4 m:3 m:4 13.3928571429
5 m:4 u_drv:A 13.3928571429
6 m:1 u_tbuf:A 8.03571428571
*END

