# OpenSTA reads one Liberty file and fails on any warning or error it prints.
# sta passes no arguments to its script, so the file is named in the environment:
#   READ_CHECK_LIBERTY=FILE sta -no_init -no_splash -exit tcl/read_check.tcl

if {![info exists ::env(READ_CHECK_LIBERTY)] || $::env(READ_CHECK_LIBERTY) eq ""} {
  puts stderr "read_check: READ_CHECK_LIBERTY is not set"
  exit 2
}
set liberty $::env(READ_CHECK_LIBERTY)
if {![file readable $liberty]} {
  puts stderr "read_check: cannot read $liberty"
  exit 2
}

# Warnings go to the report and never raise a Tcl error, so we log the report and scan it afterwards.
set channel [file tempfile log read_check.log]
close $channel
log_begin $log
set failed [catch {read_liberty $liberty} reason]
log_end

set stream [open $log r]
set report [read $stream]
close $stream
file delete $log

set problems 0
foreach line [split $report "\n"] {
  if {[regexp {^(Warning|Error)} $line]} {
    incr problems
  }
}
if {$failed} {
  puts stderr "read_check: $reason"
  incr problems
}
if {$problems > 0} {
  puts stderr "read_check: $problems warnings or errors reading $liberty"
  exit 1
}
puts "read_check: $liberty read without warnings"
exit 0
