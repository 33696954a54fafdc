// The project's own test tree: a NAND2xp33 driving five sinks at different depths (tests/cases/nand_tree.v).
*SPEF "ieee 1481-1999"
*DESIGN "nand_tree"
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
b I
c I
out1 O
out2 O
out3 O
out4 O
out5 O

*D_NET n_fan 13.6
*CONN
*I u_drv:Y O *D NAND2xp33_ASAP7_75t_R
*I u_r1:A I *D INVx1_ASAP7_75t_R
*I u_r2:A I *D NOR2xp33_ASAP7_75t_R
*I u_r3:A I *D XNOR2xp5_ASAP7_75t_R
*I u_r4:A I *D INVx1_ASAP7_75t_R
*I u_r5:A1 I *D AOI21xp33_ASAP7_75t_R
*CAP
1 u_drv:Y 0.4
2 n_fan:1 1.2
3 n_fan:2 0.8
4 n_fan:3 1.2
5 u_r5:A1 0.4
6 n_fan:4 0.8
7 n_fan:5 0.8
8 u_r1:A 0.4
9 n_fan:6 1.2
10 n_fan:7 0.8
11 n_fan:8 1.2
12 u_r4:A 0.4
13 n_fan:9 0.8
14 u_r2:A 0.4
15 n_fan:10 0.8
16 n_fan:11 0.8
17 n_fan:12 0.8
18 u_r3:A 0.4
*RES
1 u_drv:Y n_fan:1 0.4
2 n_fan:1 n_fan:2 0.4
3 n_fan:2 n_fan:3 0.4
4 n_fan:1 u_r5:A1 0.4
5 n_fan:3 n_fan:4 0.4
6 n_fan:4 n_fan:5 0.4
7 n_fan:5 u_r1:A 0.4
8 n_fan:3 n_fan:6 0.4
9 n_fan:6 n_fan:7 0.4
10 n_fan:7 n_fan:8 0.4
11 n_fan:6 u_r4:A 0.4
12 n_fan:8 n_fan:9 0.4
13 n_fan:9 u_r2:A 0.4
14 n_fan:8 n_fan:10 0.4
15 n_fan:10 n_fan:11 0.4
16 n_fan:11 n_fan:12 0.4
17 n_fan:12 u_r3:A 0.4
*END
