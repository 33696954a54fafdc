# One path timed through its own pins and edges, first as it is and then with the other inputs held.

proc read_lines { file } {
  set in [open $file]
  set lines [split [string trim [read $in]] "\n"]
  close $in
  return $lines
}

proc pin_object { name } {
  if { [string first "/" $name] < 0 } {
    return [sta::get_port_pin [get_ports $name]]
  }
  return [get_pins $name]
}

# The path's arcs are reported one by one under a `tracepi stage:` line.
proc report_path { selection report dcalc stages } {
  report_checks -path_delay max {*}$selection -format full -fields {capacitance slew input_pin} -digits 4 \
    > $report
  close [open $dcalc w]
  foreach {source target} $stages {
    set out [open $dcalc a]
    puts $out "tracepi stage: $source -> $target"
    close $out
    sta::redirect_file_append_begin $dcalc
    report_dcalc -from [get_pins $source] -to [get_pins $target] -max -digits 4
    sta::redirect_file_end
  }
}

source [file join [file dirname [info script]] design.tcl]

# the path: its launching port and edge, every pin between with its edge, the endpoint and its edge
puts "tracepi step: path $::env(TRACEPI_PATH)"
set points [read_lines $::env(TRACEPI_PATH)]
set launch [lindex $points 0]
set endpoint [lindex $points end]
set selection [list -[lindex $launch 1]_from [get_ports [lindex $launch 0]]]
set stages {}
foreach point [lrange $points 1 end-1] {
  lappend selection -[lindex $point 1]_through [get_pins [lindex $point 0]]
  lappend stages [lindex $point 0]
}
lappend selection -[lindex $endpoint 1]_to [get_ports [lindex $endpoint 0]]

# as it is
puts "tracepi step: report_checks $::env(TRACEPI_FREE_REPORT)"
report_path $selection $::env(TRACEPI_FREE_REPORT) $::env(TRACEPI_FREE_DCALC) $stages

# with the other inputs held
puts "tracepi step: set_case_analysis $::env(TRACEPI_LEVELS)"
foreach line [read_lines $::env(TRACEPI_LEVELS)] {
  set_case_analysis [lindex $line 1] [get_ports [lindex $line 0]]
}
# the arcs from side inputs that the pair holds steady: case analysis alone keeps their slews
puts "tracepi step: set_disable_timing $::env(TRACEPI_STEADY)"
foreach line [read_lines $::env(TRACEPI_STEADY)] {
  if { $line eq "" } { continue }
  set_disable_timing -from [lindex $line 1] -to [lindex $line 2] [get_cells [lindex $line 0]]
}
set out [open $::env(TRACEPI_LOGIC) w]
foreach port [all_inputs] {
  puts $out "tracepi input: [get_full_name $port]"
}
foreach point $points {
  puts $out "tracepi logic: [lindex $point 0] [sta::pin_sim_logic_value [pin_object [lindex $point 0]]]"
}
close $out
puts "tracepi step: report_checks $::env(TRACEPI_REPORT)"
report_path $selection $::env(TRACEPI_REPORT) $::env(TRACEPI_DCALC) $stages
puts "tracepi step: done"
