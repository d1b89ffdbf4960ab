*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_top"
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
A I
X O

*D_NET X 0.0156
*CONN
*I u1:X O
*P X O
*CAP
1 u1:X 0.0155844
2 X 0.0000156
*RES
1 u1:X X 1
*END
