{side}
alter @v{pin}[pwl] = [ {pwl} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave} v({pin}) v({out}) v{pin}#branch
echo "point = {k}"
destroy all
