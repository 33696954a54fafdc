# Static timing of the chain experiment's whole chain on one library: the path of each input edge.

# design
puts "tracepi step: read_liberty $::env(TRACEPI_LIBERTY)"
read_liberty $::env(TRACEPI_LIBERTY)
# The time unit is ns, or us for paths past 500 ns: OpenSTA's arrivals are single floats, whose last
# place at 100 ns given in ps (0.008) is wider than the report's last digit, and the slack no longer adds up.
set_cmd_units -time $::env(TRACEPI_TIME_UNIT) -capacitance fF
puts "tracepi step: read_verilog $::env(TRACEPI_NETLIST)"
read_verilog $::env(TRACEPI_NETLIST)
link_design $::env(TRACEPI_TOP)

# constraints
# The input's slew on each edge is the whole chain's own input measured under the library's thresholds,
# and the output port adds no load: the last stage is loaded by the copy after it, as in ngspice.
puts "tracepi step: constraints"
create_clock -name vclk -period 1
set_input_delay 0 -clock vclk [get_ports $::env(TRACEPI_INPUT)]
set_output_delay 0 -clock vclk [get_ports $::env(TRACEPI_OUTPUT)]
set_input_transition -rise $::env(TRACEPI_SLEW_RISE) [get_ports $::env(TRACEPI_INPUT)]
set_input_transition -fall $::env(TRACEPI_SLEW_FALL) [get_ports $::env(TRACEPI_INPUT)]
set_load 0 [get_ports $::env(TRACEPI_OUTPUT)]

# each input edge's path
puts "tracepi step: report_checks $::env(TRACEPI_RISE)"
report_checks -rise_from [get_ports $::env(TRACEPI_INPUT)] -to [get_ports $::env(TRACEPI_OUTPUT)] \
  -path_delay max -format full -fields {capacitance slew input_pin} -digits $::env(TRACEPI_DIGITS) > $::env(TRACEPI_RISE)
puts "tracepi step: report_checks $::env(TRACEPI_FALL)"
report_checks -fall_from [get_ports $::env(TRACEPI_INPUT)] -to [get_ports $::env(TRACEPI_OUTPUT)] \
  -path_delay max -format full -fields {capacitance slew input_pin} -digits $::env(TRACEPI_DIGITS) > $::env(TRACEPI_FALL)
puts "tracepi step: done"
