* A resistor divider, one point: 0.7 V over 1 kohm + 1 kohm, v(mid) = 0.35 V.
V1 top 0 0.7
R1 top mid 1k
R2 mid 0 1k
.control
op
print v(mid)
echo "point = 0"
quit
.endc
.end
