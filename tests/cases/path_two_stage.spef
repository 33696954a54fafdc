*SPEF "ieee 1481-1999"
*DESIGN "path_two_stage"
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
a I
b I
y O
z O

*D_NET a 0.2
*CONN
*P a I
*I u1:A I *D INVx1_ASAP7_75t_R
*CAP
1 a:1 0.2
*RES
1 a a:1 0.01
2 a:1 u1:A 0.01
*END

*D_NET b 0.2
*CONN
*P b I
*I u2:B I *D NAND2xp33_ASAP7_75t_R
*CAP
1 b:1 0.2
*RES
1 b b:1 0.01
2 b:1 u2:B 0.01
*END

*D_NET n1 6
*CONN
*I u1:Y O *D INVx1_ASAP7_75t_R
*I u2:A I *D NAND2xp33_ASAP7_75t_R
*I u3:A I *D INVx1_ASAP7_75t_R
*CAP
1 n1:1 2
2 n1:2 2
3 n1:3 2
*RES
1 u1:Y n1:1 0.1
2 n1:1 n1:2 0.1
3 n1:2 n1:3 0.1
4 n1:3 u2:A 0.05
5 n1:2 u3:A 0.05
*END

*D_NET y 0.5
*CONN
*I u2:Y O *D NAND2xp33_ASAP7_75t_R
*P y O
*CAP
1 y:1 0.5
*RES
1 u2:Y y:1 0.05
2 y:1 y 0.05
*END

*D_NET z 0.5
*CONN
*I u3:Y O *D INVx1_ASAP7_75t_R
*P z O
*CAP
1 z:1 0.5
*RES
1 u3:Y z:1 0.05
2 z:1 z 0.05
*END
