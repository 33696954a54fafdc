# Map a design onto a Liberty library with Yosys: yosys -c map.tcl, inputs from TRACEPI_* variables.
set design $::env(TRACEPI_DESIGN)
set top $::env(TRACEPI_TOP)
set liberty $::env(TRACEPI_LIBERTY)
set mapped $::env(TRACEPI_MAPPED)
set abc $::env(TRACEPI_ABC)

yosys read_verilog $design
# The design's own structure is kept: synth's generic ABC pass and ABC's default script restructured
# ks8's prefix tree into a ripple of seven MAJIxp5 (31 cells); without that pass and with a script that
# only maps (strash, map), its prefix tree of AOI and OAI cells stays (77 cells).
yosys synth -flatten -top $top -noabc
# No dfflibmap and no tie cells: the designs mapped here hold no flops and tie no net to a constant.
# ABC runs through a wrapper, which Yosys starts afresh for each call with a script file (yosys-abc -s -f,
# and -c to convert the library); its own reused ABC process, driven through a pipe, deadlocked with TERM
# unset or dumb, both processes idle.
yosys abc -exe $abc -liberty $liberty -script "+strash;map"
yosys opt_clean
yosys write_verilog -noattr $mapped
