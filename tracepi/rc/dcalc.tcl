# One net's stage in OpenSTA: the driver's arc by report_dcalc, and the arrival and slew at its pins.

# design
puts "tracepi step: read_liberty $::env(TRACEPI_LIBERTY)"
read_liberty $::env(TRACEPI_LIBERTY)
set_cmd_units -time ps -capacitance fF -resistance kOhm
puts "tracepi step: read_verilog $::env(TRACEPI_NETLIST)"
read_verilog $::env(TRACEPI_NETLIST)
link_design $::env(TRACEPI_TOP)
puts "tracepi step: read_spef $::env(TRACEPI_SPEF)"
read_spef $::env(TRACEPI_SPEF)

# constraints, as the paths run sets them
puts "tracepi step: constraints"
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $::env(TRACEPI_INPUT_SLEW) [all_inputs]

# Every other arc into the driver's output is disabled, so that the arrival and slew at the output and
# its sinks come from this one arc: OpenSTA takes a pin's slew over every arc into it, those from a pin
# held by case analysis and those whose `when` is false included.
puts "tracepi step: disable the other arcs"
set kept 0
foreach edge [get_timing_edges -to [get_pins $::env(TRACEPI_TO)]] {
  if {[get_full_name [get_property $edge from_pin]] eq $::env(TRACEPI_FROM)
      && [get_property $edge sense] eq $::env(TRACEPI_SENSE)} {
    incr kept
  } else {
    set_disable_timing $edge
  }
}
if {$kept != 1} {
  puts "Error: $kept arcs $::env(TRACEPI_FROM) -> $::env(TRACEPI_TO) $::env(TRACEPI_SENSE), not one"
  exit 1
}

proc named_pin {name} {
  if {[string first "/" $name] >= 0} {
    return [get_pins $name]
  }
  return [sta::get_port_pin [get_ports $name]]
}

# arrivals and slews
puts "tracepi step: pins $::env(TRACEPI_OUT)"
set out [open $::env(TRACEPI_OUT) w]
foreach name $::env(TRACEPI_PINS) {
  set pin [named_pin $name]
  set values {}
  foreach property {slew_max_rise slew_max_fall arrival_max_rise arrival_max_fall} {
    lappend values [get_property $pin $property]
  }
  puts $out "pin $name [join $values { }]"
}
close $out

# delay calculation of the arc
puts "tracepi step: report_dcalc $::env(TRACEPI_DCALC)"
sta::redirect_file_begin $::env(TRACEPI_DCALC)
report_dcalc -from [get_pins $::env(TRACEPI_FROM)] -to [get_pins $::env(TRACEPI_TO)] -max -digits 6
sta::redirect_file_end
puts "tracepi step: done"
