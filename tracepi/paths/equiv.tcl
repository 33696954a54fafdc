# Prove a mapped netlist equal to its RTL with Yosys: yosys -c equiv.tcl, inputs from TRACEPI_* variables.
set design $::env(TRACEPI_DESIGN)
set top $::env(TRACEPI_TOP)
set models $::env(TRACEPI_MODELS)
set mapped $::env(TRACEPI_MAPPED)

# gold, the RTL
yosys read_verilog $design
yosys prep -flatten -top $top
yosys design -stash gold

# gate, the netlist with the cells' models
yosys read_verilog $models
yosys read_verilog $mapped
yosys prep -flatten -top $top
yosys design -stash gate

# proof
yosys design -copy-from gold -as gold $top
yosys design -copy-from gate -as gate $top
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
