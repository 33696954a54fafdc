# Reads a library, a netlist, its SPEF and its SDF; the caller fails on any warning or error printed.

puts "tracepi step: read_liberty $::env(TRACEPI_LIBERTY)"
read_liberty $::env(TRACEPI_LIBERTY)
puts "tracepi step: read_verilog $::env(TRACEPI_NETLIST)"
read_verilog $::env(TRACEPI_NETLIST)
link_design $::env(TRACEPI_TOP)
puts "tracepi step: read_spef $::env(TRACEPI_SPEF)"
read_spef $::env(TRACEPI_SPEF)
report_parasitic_annotation -report_unannotated
puts "tracepi step: read_sdf $::env(TRACEPI_SDF)"
read_sdf $::env(TRACEPI_SDF)
report_annotated_delay
puts "tracepi step: done"
