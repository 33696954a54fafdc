# Placement of a mapped netlist on the ASAP7 platform, and its wire RC.

# kit views
puts "tracepi step: read_lef $::env(TRACEPI_TECH_LEF)"
read_lef $::env(TRACEPI_TECH_LEF)
puts "tracepi step: read_lef $::env(TRACEPI_CELL_LEF)"
read_lef $::env(TRACEPI_CELL_LEF)
puts "tracepi step: read_liberty $::env(TRACEPI_LIBERTY)"
read_liberty $::env(TRACEPI_LIBERTY)
puts "tracepi step: read_verilog $::env(TRACEPI_NETLIST)"
read_verilog $::env(TRACEPI_NETLIST)
link_design $::env(TRACEPI_TOP)

# floorplan
# The core margin is a whole number of sites (0.054 um) and of rows (0.27 um): any other margin is
# snapped by initialize_floorplan with a warning.
puts "tracepi step: floorplan $::env(TRACEPI_MAKE_TRACKS)"
initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 1.08 -site asap7sc7p5t
source $::env(TRACEPI_MAKE_TRACKS)
place_pins -hor_layers M4 -ver_layers M5

# placement
# Neither placer draws random numbers here: place_pins is not given -random or -annealing, and
# global_placement runs without -timing_driven, so the placement does not depend on the library's numbers.
puts "tracepi step: placement $::env(TRACEPI_NETLIST)"
global_placement -density 0.60
detailed_placement
check_placement

# wire RC
puts "tracepi step: write_spef $::env(TRACEPI_SPEF)"
source $::env(TRACEPI_SET_RC)
estimate_parasitics -placement -spef_file $::env(TRACEPI_SPEF)
puts "tracepi step: write_def $::env(TRACEPI_DEF)"
write_def $::env(TRACEPI_DEF)
puts "tracepi step: done"
