*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_2_top"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
A0 I
A1 I
S I
Y O

*D_NET Y 0.02
*CONN
*I u1:Y O
*P Y O
*CAP
1 u1:Y 0.002
2 Y:1 0.006
3 Y:2 0.006
4 Y 0.006
*RES
1 u1:Y Y:1 100
2 Y:1 Y:2 100
3 Y:2 Y 100
*END
