# Static timing of a placed netlist at one supply step: SDF, the worst paths, each stage's delay calculation.

set count $::env(TRACEPI_PATHS)

source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] stages.tcl]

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
  add_stages stages $path_end
}

# delay calculation of each stage
report_stages $stages $::env(TRACEPI_DCALC)
puts "tracepi step: done"
