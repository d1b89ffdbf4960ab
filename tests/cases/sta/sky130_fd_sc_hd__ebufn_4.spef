*SPEF "IEEE 1481-1998"
*DESIGN "ebufn_4_top"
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
TE_B I
Z O

*D_NET Z 0.02
*CONN
*I u1:Z O
*P Z O
*CAP
1 u1:Z 0.002
2 Z:1 0.006
3 Z:2 0.006
4 Z 0.006
*RES
1 u1:Z Z:1 100
2 Z:1 Z:2 100
3 Z:2 Z 100
*END
