* RC step, three points: the middle one measures a crossing the output never makes.
* 1 kohm and 1 fF (tau = 1 ps) driven by a 0 to 1 V ramp over 10 ps.
.option noinit
V1 in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 1f
.control
tran 0.1p 50p
meas tran tcross when v(out)=0.5 rise=1
echo "point = 0"
destroy all
tran 0.1p 50p
meas tran tnever when v(out)=2 rise=1
echo "point = 1"
destroy all
tran 0.1p 50p
meas tran tcross when v(out)=0.5 rise=1
echo "point = 2"
destroy all
quit
.endc
.end
