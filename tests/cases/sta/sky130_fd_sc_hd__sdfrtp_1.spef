*SPEF "IEEE 1481-1998"
*DESIGN "sdfrtp_1_top"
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
CLK I
D I
RESET_B I
SCD I
SCE I
Q O

*D_NET Q 0.02
*CONN
*I u1:Q O
*P Q O
*CAP
1 u1:Q 0.002
2 Q:1 0.006
3 Q:2 0.006
4 Q 0.006
*RES
1 u1:Q Q:1 100
2 Q:1 Q:2 100
3 Q:2 Q 100
*END
