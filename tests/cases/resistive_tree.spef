*SPEF "ieee 1481-1999"
*DESIGN "resistive_tree"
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
out1 O
out2 O
out3 O

*D_NET n_tree 13.84065
*CONN
*I u_drv:Y O *D INVx1_ASAP7_75t_R
*I u_r1:A I *D INVx1_ASAP7_75t_R
*I u_r2:A I *D INVx1_ASAP7_75t_R
*I u_r3:A I *D INVx1_ASAP7_75t_R
*CAP
1 u_drv:Y 0.461355
2 n_tree:1 0.92271
3 n_tree:2 0.92271
4 n_tree:3 0.92271
5 n_tree:4 0.92271
6 n_tree:5 0.92271
7 n_tree:6 1.84542
8 n_tree:7 0.92271
9 u_r1:A 0.461355
10 n_tree:8 0.92271
11 n_tree:9 0.92271
12 u_r2:A 0.461355
13 n_tree:10 0.92271
14 n_tree:11 0.92271
15 n_tree:12 0.92271
16 u_r3:A 0.461355
*RES
1 u_drv:Y n_tree:1 0.231155
2 n_tree:1 n_tree:2 0.231155
3 n_tree:2 n_tree:3 0.231155
4 n_tree:3 n_tree:4 0.231155
5 n_tree:4 n_tree:5 0.231155
6 n_tree:5 n_tree:6 0.231155
7 n_tree:6 n_tree:7 0.231155
8 n_tree:7 u_r1:A 0.231155
9 n_tree:6 n_tree:8 0.231155
10 n_tree:8 n_tree:9 0.231155
11 n_tree:9 u_r2:A 0.231155
12 n_tree:6 n_tree:10 0.231155
13 n_tree:10 n_tree:11 0.231155
14 n_tree:11 n_tree:12 0.231155
15 n_tree:12 u_r3:A 0.231155
*END
