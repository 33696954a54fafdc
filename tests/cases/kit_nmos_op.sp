* One kit NMOS at its operating point, to see the messages ngspice prints when it loads the kit's
* model cards. The test fills the include with the kit's TT model file. Gate and drain at 0.7 V.
.include {models}
.temp 25
VD d 0 0.7
VG g 0 0.7
VS s 0 0
NM1 d g s s nmos_rvt L=2e-08 nfin=2
.control
op
print v(d) i(vd)
echo "point = 0"
quit
.endc
.end
