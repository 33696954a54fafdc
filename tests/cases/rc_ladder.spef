*SPEF "IEEE 1481-1998"
*DESIGN "rc_ladder"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 ladder
*2 u1
*3 u2

*D_NET *1 6
*CONN
*I *2:Y O *D INVx1_ASAP7_75t_R
*I *3:A I *D INVx1_ASAP7_75t_R
*CAP
1 *1:1 2
2 *3:A 4
*RES
1 *1:1 *1:1 1e-06
2 *2:Y *1:1 1
3 *1:1 *3:A 3
*END
