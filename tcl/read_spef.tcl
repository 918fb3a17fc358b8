# OpenSTA reads a routed path with its extracted SPEF and fails on any warning or error, and on any net that the
# SPEF leaves unannotated. sta passes no arguments to its script, so the files are named in the environment:
#   READ_SPEF_LIBERTY="LIB ..." READ_SPEF_VERILOG=FILE READ_SPEF_DESIGN=MODULE READ_SPEF_FILE=FILE \
#     sta -no_init -no_splash -exit tcl/read_spef.tcl

foreach name {READ_SPEF_LIBERTY READ_SPEF_VERILOG READ_SPEF_DESIGN READ_SPEF_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "read_spef: $name is not set"
    exit 2
  }
}
set files [concat $::env(READ_SPEF_LIBERTY) [list $::env(READ_SPEF_VERILOG) $::env(READ_SPEF_FILE)]]
foreach file $files {
  if {![file readable $file]} {
    puts stderr "read_spef: cannot read $file"
    exit 2
  }
}

# Warnings go to the report and never raise a Tcl error, so the report is logged and scanned afterwards.
set channel [file tempfile log read_spef.log]
close $channel
log_begin $log
set failed [catch {
  foreach liberty $::env(READ_SPEF_LIBERTY) {
    read_liberty $liberty
  }
  read_verilog $::env(READ_SPEF_VERILOG)
  link_design $::env(READ_SPEF_DESIGN)
  read_spef $::env(READ_SPEF_FILE)
  report_parasitic_annotation -report_unannotated
} reason]
log_end

set stream [open $log r]
set report [read $stream]
close $stream
file delete $log
puts $report

set problems 0
foreach line [split $report "\n"] {
  if {[regexp {^(Warning|Error)} $line]} {
    incr problems
  }
}
if {$failed} {
  puts stderr "read_spef: $reason"
  incr problems
}

# both counts must be printed and zero
foreach kind {unannotated {partially unannotated}} {
  if {![regexp "Found (\[0-9\]+) $kind drivers" $report -> count]} {
    puts stderr "read_spef: report_parasitic_annotation printed no count of $kind drivers"
    incr problems
  } elseif {$count > 0} {
    puts stderr "read_spef: $count $kind drivers"
    incr problems
  }
}
if {$problems > 0} {
  puts stderr "read_spef: $problems problems reading $::env(READ_SPEF_FILE)"
  exit 1
}
puts "read_spef: $::env(READ_SPEF_FILE) read without warnings, every driver annotated"
exit 0
