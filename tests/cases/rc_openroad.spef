// Three nets of ks8 as OpenROAD estimate_parasitics wrote them (tracepi paths, run paths-20261220T035543Z-18f36a33).
*SPEF "ieee 1481-1999"
*DESIGN "ks8"
*DATE "11:11:11 Fri 11 11, 1111"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
a[0] I
cout O

*D_NET _000_ 0.110753
*CONN
*I _141_:Y O *D AOI21xp33_ASAP7_75t_R
*I _143_:B I *D OAI21xp33_ASAP7_75t_R
*CAP
1 _000_:0 0.0553767
2 _000_:1 0.0553767
*RES
1 _000_:0 _000_:0 1e-06
2 _000_:0 _141_:Y 0.0154
3 _000_:1 _000_:0 0.0206493
4 _000_:1 _143_:B 0.0154
*END

*D_NET _001_ 0.0350112
*CONN
*I _142_:Y O *D NAND2xp33_ASAP7_75t_R
*I _143_:A2 I *D OAI21xp33_ASAP7_75t_R
*CAP
1 _001_:0 0.0175056
2 _001_:1 0.0175056
*RES
1 _001_:0 _001_:0 1e-06
2 _001_:0 _142_:Y 0.0154
3 _001_:1 _001_:0 0.00652765
4 _001_:1 _143_:A2 0.0154
*END

*D_NET a[0] 0.528808
*CONN
*P a[0] I
*I _099_:C I *D MAJIxp5_ASAP7_75t_R
*I _128_:A I *D XNOR2xp5_ASAP7_75t_R
*CAP
1 a[0]:0 0.232079
2 a[0]:1 0.0299849
3 a[0]:2 0.00233986
4 a[0]:3 0.264404
*RES
1 a[0]:0 a[0]:0 1e-06
2 a[0]:0 a[0] 0.0154
3 a[0]:1 a[0]:3 0.011181
4 a[0]:1 _099_:C 0.0154
5 a[0]:2 a[0]:3 0.000872508
6 a[0]:2 _128_:A 0.0154
7 a[0]:3 a[0]:0 0.0865398
*END

*D_NET cout 0.661227
*CONN
*P cout O
*I _137_:Y O *D OAI21xp33_ASAP7_75t_R
*CAP
1 cout:0 0.330614
2 cout:1 0.330614
*RES
1 cout:0 cout:1 0.123282
2 cout:0 cout 0.0154
3 cout:1 _137_:Y 0.0154
4 cout:1 cout:1 1e-06
*END

