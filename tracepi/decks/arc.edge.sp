{side}
alter cload {cload}
alter @v{pin}[pwl] = [ {pwl} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave} v({pin}) v({out}) vdd#branch
echo "point = {k}"
destroy all
