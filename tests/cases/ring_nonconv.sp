* Three points; the middle one enables a zero-delay inverting loop (out = not out once the input
* passes 0.5 V), which has no solution: ngspice stops the transient with "Timestep too small".
.option noinit
V1 in 0 pwl(0 0 10p 1)
VEN en 0 dc 0
B1 out 0 V = v(in)*v(en) > 0.5 ? (v(out) > 0.5 ? 0 : 1) : 0
R1 out 0 1k
.control
tran 0.1p 50p
meas tran tin when v(in)=0.5 rise=1
echo "point = 0"
destroy all
alter ven dc = 1
tran 0.1p 50p
meas tran tin when v(in)=0.5 rise=1
echo "point = 1"
destroy all
alter ven dc = 0
tran 0.1p 50p
meas tran tin when v(in)=0.5 rise=1
echo "point = 2"
destroy all
quit
.endc
.end
