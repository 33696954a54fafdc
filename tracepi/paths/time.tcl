# Static timing of a placed netlist at one supply step: SDF, the worst paths, each stage's delay calculation.

set count $::env(TRACEPI_PATHS)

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

puts "tracepi step: write_sdf $::env(TRACEPI_SDF)"
write_sdf -no_timestamp -digits 4 $::env(TRACEPI_SDF)

# worst paths
# The JSON form gives arrivals to four significant digits and no edges, so the full form is written
# beside it, with the edges and four decimals of a picosecond.
puts "tracepi step: report_checks $::env(TRACEPI_JSON)"
report_checks -path_delay max -group_path_count $count -endpoint_path_count 1 \
  -format json > $::env(TRACEPI_JSON)
puts "tracepi step: report_checks $::env(TRACEPI_REPORT)"
report_checks -path_delay max -group_path_count $count -endpoint_path_count 1 \
  -format full -fields {capacitance slew input_pin} -digits 4 > $::env(TRACEPI_REPORT)

# stages of those paths
set stages [dict create]
foreach path_end [find_timing_paths -path_delay max -group_path_count $count -endpoint_path_count 1] {
  set previous ""
  foreach point [get_property $path_end points] {
    set pin [get_property $point pin]
    if { $previous ne "" && ![get_property $pin is_port] && [get_property $pin direction] eq "output" } {
      dict set stages "[get_full_name $previous] -> [get_full_name $pin]" [list $previous $pin]
    }
    set previous $pin
  }
}

# delay calculation of each stage
puts "tracepi step: report_dcalc $::env(TRACEPI_DCALC)"
close [open $::env(TRACEPI_DCALC) w]
dict for {name pins} $stages {
  set out [open $::env(TRACEPI_DCALC) a]
  puts $out "tracepi stage: $name"
  close $out
  sta::redirect_file_append_begin $::env(TRACEPI_DCALC)
  report_dcalc -from [lindex $pins 0] -to [lindex $pins 1] -max -digits 4
  sta::redirect_file_end
}
puts "tracepi step: done"
