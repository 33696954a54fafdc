# The placed design read into OpenSTA and constrained with a virtual clock: sourced by time.tcl,
# endpoints.tcl and case.tcl.

# design
puts "tracepi step: read_liberty $::env(TRACEPI_LIBERTY)"
read_liberty $::env(TRACEPI_LIBERTY)
set_cmd_units -time ps -capacitance fF
puts "tracepi step: read_verilog $::env(TRACEPI_NETLIST)"
read_verilog $::env(TRACEPI_NETLIST)
link_design $::env(TRACEPI_TOP)
puts "tracepi step: read_spef $::env(TRACEPI_SPEF)"
read_spef $::env(TRACEPI_SPEF)
report_parasitic_annotation -report_unannotated

# constraints
# Every endpoint has the same required time, so slack orders the paths as their arrival does; the
# period only moves the slack.
puts "tracepi step: constraints"
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $::env(TRACEPI_INPUT_SLEW) [all_inputs]
