* Receiver model reference: a two-input cell (ports VSS VDD A B Y) with A held at {va} and B driven by a
* straight edge up from 100 ps to {rise_end} s and down from 600 ps to {fall_end} s, Y loaded with {cload} F.
* The test fills in the model file, the netlist and the levels, and integrates B's source current itself.
.include {models}
.include {netlist}
.temp {temp}
.option reltol=1e-4 trtol=0.1 chgtol=1e-18 noinit
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 dc {va}
VB b 0 pwl(0 0 100p 0 {rise_end} {vdd} 600p {vdd} {fall_end} 0 1100p 0)
XDUT vss vdd a b y {cell}
CLOAD y 0 {cload}
.control
tran 0.05p 1100p 0 0.2p
wrdata {wave} v(b) vb#branch
echo "point = 0"
quit
.endc
.end
