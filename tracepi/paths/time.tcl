# Static timing of a placed netlist at one supply step: SDF, the worst paths, each stage's delay calculation.

set count $::env(TRACEPI_PATHS)

source [file join [file dirname [info script]] design.tcl]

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
