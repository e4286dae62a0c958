#!/usr/bin/env tclsh
# Stand-in for rx_trainer in the receiver model tests

# record the arguments in the trace file, then print the stored output
set trace [lindex $argv [expr {[lsearch -exact $argv --trace] + 1}]]
set handle [open $trace w]
puts $handle $argv
close $handle
set handle [open $env(TRAINER_OUTPUT)]
puts -nonewline [read $handle]
close $handle
exit [expr {[info exists env(TRAINER_STATUS)] ? $env(TRAINER_STATUS) : 0}]
