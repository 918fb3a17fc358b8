# unceff path case {design} at {corner}, run by `unceff path`
read_liberty {liberty}
read_verilog {verilog}
link_design {design}

# Each printed line starts with a word that src/path/timing.cpp knows, and the last one is "path_case done".
proc path_edges {stage from to} {
  foreach edge [get_timing_edges -from [get_pins $from] -to [get_pins $to]] {
    puts "edge $stage [$edge is_disabled_constraint] [$edge cond]"
  }
}

# OpenSTA 3.1.0 merges into an output's slew the slews of arcs that case analysis made false, so every edge of a
# timed pin but the held state's own is disabled by its cond.
proc disable_edges {from to args} {
  set disabled 0
  foreach edge [get_timing_edges -from [get_pins $from] -to [get_pins $to]] {
    if {[lsearch -exact $args [$edge cond]] >= 0} {
      set_disable_timing $edge
      incr disabled
    }
  }
  if {$disabled != [llength $args]} {
    error "disabled $disabled of [llength $args] timing edges from $from to $to"
  }
}

proc path_pin {slew name} {
  set pin [get_pins $name]
  puts "pin $slew $name [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall]\
    [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
}

proc path_dcalc {slew stage from to} {
  array set none {}
  set scene [sta::parse_scene none]
  foreach edge [get_timing_edges -from [get_pins $from] -to [get_pins $to]] {
    puts "dcalc $slew $stage [$edge cond]"
    sta::report_edge_dcalc $edge $scene max 8
  }
}

set_load {load} [get_ports {output}]

# held side inputs
{case_analysis}

# disabled pins and timing edges
{disables}

{edges}

{timing}
puts "path_case done"
