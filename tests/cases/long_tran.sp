* A long transient: an RC driven by a sine, three million steps of at most 1 ps (interp keeps one
* sample a nanosecond), so that it is still running when the test kills the process that started it.
V1 in 0 sin(0 0.7 1g)
R1 in out 1k
C1 out 0 1f
.options interp
.control
tran 1n 3u 0 1p
echo "point = 0"
quit
.endc
.end
