// Two nets in the form that OpenRCX writes, with a name map, a port,
// hierarchical and escaped names, and coupling between the nets
*SPEF "ieee 1481-1999"
*DESIGN "spef_case"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 core/_012_
*2 out[3]
*3 core/_207_
*4 data\.reg\[3\]$_DFF_P_
*5 _310_

*PORTS
out[3] O

*D_NET *1 0.0031
*CONN
*I *3:X O *D sky130_fd_sc_hd__clkbuf_8
*I *4:D I *D sky130_fd_sc_hd__sdfrtp_1
*I *5:A1 I *D sky130_fd_sc_hd__a221oi_1
*CAP
1 *3:X 0.0004
2 *1:2 0.0011
3 *4:D 0.0005
4 *5:A1 0.0006
5 *1:2 *2 0.0003
6 *5:A1 *2:4 0.0002
7 *4:D *2:4 0
*RES
1 *3:X *1:2 12.5 
2 *1:2 *4:D 31.25 
3 *1:2 *5:A1 8.75 
*END

*D_NET *2 0.0026
*CONN
*P *2 O
*I *5:Y O *D sky130_fd_sc_hd__a221oi_1
*CAP
1 *2 0.0007
2 *2:4 0.0014
3 *5:Y 0
4 *2 *1:2 0.0003
5 *2:4 *5:A1 0.0002
*RES
1 *5:Y *2:4 40.5 
2 *2:4 *2 22 
*END
