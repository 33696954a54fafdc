# The worst paths to each output port and edge at one supply step, and each stage's delay calculation.

set count $::env(TRACEPI_PATHS)

source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] stages.tcl]

# worst paths to each endpoint and edge
# -unique_edges_to_endpoint is left off: on a cell with two timing groups of one sense split by `when`,
# it dropped one startpoint's slower group and kept its faster one. The caller refuses two paths through
# the same pins and edges instead.
puts "tracepi step: report_checks $::env(TRACEPI_REPORT)"
close [open $::env(TRACEPI_REPORT) w]
set stages [dict create]
foreach port [all_outputs] {
  foreach edge {rise fall} {
    set out [open $::env(TRACEPI_REPORT) a]
    puts $out "tracepi endpoint: [get_full_name $port] $edge"
    close $out
    report_checks -path_delay max -${edge}_to $port -group_path_count $count -endpoint_path_count $count \
      -format full -fields {capacitance slew input_pin} -digits 4 >> $::env(TRACEPI_REPORT)
    foreach path_end [find_timing_paths -path_delay max -${edge}_to $port -group_path_count $count \
                        -endpoint_path_count $count] {
      add_stages stages $path_end
    }
  }
}

# delay calculation of each stage
report_stages $stages $::env(TRACEPI_DCALC)
puts "tracepi step: done"
