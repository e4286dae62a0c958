#!/usr/bin/env tclsh
# Stand-in for rx_model train in the receiver model tests

# print the stored output of the seed named after --seed, and exit with its status
set seed [lindex $argv [expr {[lsearch -exact $argv --seed] + 1}]]
set handle [open $env(COPY_OUTPUT_$seed)]
puts -nonewline [read $handle]
close $handle
exit [expr {[info exists env(COPY_STATUS_$seed)] ? $env(COPY_STATUS_$seed) : 0}]
