*SPEF "IEEE 1481-1998"
*DESIGN "fa_2_top"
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
B I
CIN I
SUM O

*D_NET SUM 0.02
*CONN
*I u1:SUM O
*P SUM O
*CAP
1 u1:SUM 0.002
2 SUM:1 0.006
3 SUM:2 0.006
4 SUM 0.006
*RES
1 u1:SUM SUM:1 100
2 SUM:1 SUM:2 100
3 SUM:2 SUM 100
*END
