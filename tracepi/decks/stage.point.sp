alter @vin[pwl] = [ {pwl} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave} v(in) v(out)
echo "point = {k}"
destroy all
