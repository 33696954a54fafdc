alterparam supply={vdd}
reset
alter @vlaunch[pwl] = [ {pwl} ]
save {vectors}
tran {tstep} {tstop} 0 {tmax} uic
wrdata {wave} {vectors}
echo "point = {k}"
destroy all
