*SPEF "ieee 1481-1999"
*DESIGN "two_stage"
*DATE ""
*VENDOR "trace-pi"
*PROGRAM "trace-pi"
*VERSION "0.1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET in 1.5
*CONN
*P in I
*I u1:A I *D INVx1_ASAP7_75t_R
*CAP
1 in 0.5
2 u1:A 1
*RES
1 in u1:A 2
*END

*D_NET n1 3
*CONN
*I u1:Y O *D INVx1_ASAP7_75t_R
*I u2:A I *D INVx1_ASAP7_75t_R
*CAP
1 u1:Y 1
2 n1:1 1
3 u2:A 1
*RES
1 u1:Y n1:1 0.5
2 n1:1 u2:A 0.5
*END

*D_NET out 2
*CONN
*I u2:Y O *D INVx1_ASAP7_75t_R
*P out O
*CAP
1 u2:Y 1
2 out 1
*RES
1 u2:Y out 1
*END
