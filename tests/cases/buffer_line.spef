// The project's own test tree: a BUFx4 driving a long line that splits into two branches (tests/cases/buffer_line.v).
*SPEF "ieee 1481-1999"
*DESIGN "buffer_line"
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
out1 O
out2 O
out3 O

*D_NET n_line 21
*CONN
*I u_drv:Y O *D BUFx4_ASAP7_75t_R
*I u_r1:A I *D INVx1_ASAP7_75t_R
*I u_r2:A I *D NAND2xp33_ASAP7_75t_R
*I u_r3:A I *D BUFx2_ASAP7_75t_R
*CAP
1 u_drv:Y 0.5
2 n_line:1 1
3 n_line:2 1
4 n_line:3 1
5 n_line:4 1
6 n_line:5 1
7 n_line:6 1.5
8 n_line:7 1
9 n_line:8 1
10 n_line:9 1
11 u_r1:A 0.5
12 n_line:10 1
13 n_line:11 1
14 n_line:12 1
15 n_line:13 1
16 u_r2:A 1
17 n_line:14 1
18 n_line:15 1
19 n_line:16 1
20 n_line:17 1
21 n_line:18 1
22 u_r3:A 0.5
*RES
1 u_drv:Y n_line:1 0.25
2 n_line:1 n_line:2 0.25
3 n_line:2 n_line:3 0.25
4 n_line:3 n_line:4 0.25
5 n_line:4 n_line:5 0.25
6 n_line:5 n_line:6 0.25
7 n_line:6 n_line:7 0.25
8 n_line:7 n_line:8 0.25
9 n_line:8 n_line:9 0.25
10 n_line:9 u_r1:A 0.25
11 n_line:6 n_line:10 0.25
12 n_line:10 n_line:11 0.25
13 n_line:11 n_line:12 0.25
14 n_line:12 n_line:13 0.25
15 n_line:13 u_r2:A 0.25
16 u_r2:A n_line:14 0.25
17 n_line:14 n_line:15 0.25
18 n_line:15 n_line:16 0.25
19 n_line:16 n_line:17 0.25
20 n_line:17 n_line:18 0.25
21 n_line:18 u_r3:A 0.25
*END
