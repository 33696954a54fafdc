{side}
alter cload {cload}
alter @v{pin}[pwl] = [ {pwl_rise} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave_rise} v({pin}) v({out}) vdd#branch
destroy all
alter @v{pin}[pwl] = [ {pwl_fall} ]
tran {tstep} {tstop} 0 {tmax}
wrdata {wave_fall} v({pin}) v({out}) vdd#branch
echo "point = {k}"
destroy all
