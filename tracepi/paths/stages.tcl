# The stages of timed paths and each stage's delay calculation: sourced by time.tcl and endpoints.tcl.

# Each cell arc of a path end, keyed "from -> to", added to the dict named by stages_name.
proc add_stages { stages_name path_end } {
  upvar $stages_name stages
  set previous ""
  foreach point [get_property $path_end points] {
    set pin [get_property $point pin]
    if { $previous ne "" && ![get_property $pin is_port] && [get_property $pin direction] eq "output" } {
      dict set stages "[get_full_name $previous] -> [get_full_name $pin]" [list $previous $pin]
    }
    set previous $pin
  }
}

# report_dcalc of every stage, each under a `tracepi stage:` line, into file.
proc report_stages { stages file } {
  puts "tracepi step: report_dcalc $file"
  close [open $file w]
  dict for {name pins} $stages {
    set out [open $file a]
    puts $out "tracepi stage: $name"
    close $out
    sta::redirect_file_append_begin $file
    report_dcalc -from [lindex $pins 0] -to [lindex $pins 1] -max -digits 4
    sta::redirect_file_end
  }
}
