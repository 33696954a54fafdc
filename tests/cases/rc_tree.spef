*SPEF "IEEE 1481-1998"
*DESIGN "rc_tree"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 fork
*2 u1
*3 u2
*4 u3
*5 in
*6 side

*PORTS
*5 I

*D_NET *1 0.0100
*CONN
*I *2:Y O *L 0 *D INVx1_ASAP7_75t_R
*I *3:A I *C 1.5 2.0 *L 0.0005 *D INVx1_ASAP7_75t_R
*I *4:A I *D NAND2xp33_ASAP7_75t_R
*CAP
1 *1:1 0.002
2 *1:2 0.003
3 *1:3 0.004
4 *1:2 *6:1 0.0005
5 *3:A 0.0005
*RES
1 *2:Y *1:1 100
2 *1:1 *1:2 400
3 *1:2 *3:A 50
4 *1:1 *1:3 800
5 *1:3 *4:A 50
*END

*D_NET *5 0.001
*CONN
*P *5 I
*I *2:A I *D INVx1_ASAP7_75t_R
*CAP
1 *5:1 0.001
*RES
1 *5:1 *5:1 0.001
2 *5 *5:1 20
3 *5:1 *2:A 30
*END

*D_NET *6 0.0035
*CONN
*I *3:Y O *D INVx1_ASAP7_75t_R
*I *4:B I *D NAND2xp33_ASAP7_75t_R
*CAP
1 *6:1 0.003
2 *6:1 *1:2 0.0005
*RES
1 *3:Y *6:1 200
2 *6:1 *4:B 60
*END
