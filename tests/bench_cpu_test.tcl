# Bench CPU time tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib bench_common.tcl]

puts "bench_cpu_test: stat lines"
set line "4242 (tclsh) S 1 4242 4242 0 -1 4194560 900 0 0 0 1200 300 45000 600 20 0 1 0 500 1000 100 0"
check "process and waited children add up, 100 ticks" {abs([bench::stat_cpu_seconds $line] - 471.0) < 1e-9}
check "ticks of 250 a second" {abs([bench::stat_cpu_seconds $line 250] - 188.4) < 1e-9}

# utime and cutime swapped with stime and cstime give the same sum, but a child's time counts
set children "4242 (tclsh) S 1 4242 4242 0 -1 4194560 900 0 0 0 0 0 45000 0 20 0 1 0 500 1000 100 0"
check "children alone count" {abs([bench::stat_cpu_seconds $children] - 450.0) < 1e-9}

# a name with spaces and brackets
set odd "77 (a (b) c) R 1 77 77 0 -1 0 0 0 0 0 100 100 100 100 20 0 1 0 5 6 7 8"
check "name with spaces and brackets" {abs([bench::stat_cpu_seconds $odd] - 4.0) < 1e-9}

# garbled or short lines fail
check "empty line fails" {[raises {bench::stat_cpu_seconds ""} "*garbled*"]}
check "short line fails" {[raises {bench::stat_cpu_seconds "1 (x) S 1 2 3"} "*fields*"]}
check "a word for a number fails" {[raises {bench::stat_cpu_seconds "1 (x) S 1 1 1 0 -1 0 0 0 0 0 ten 0 0 0 20 0"} "*field 14*"]}

# this process
set handle [open /proc/self/stat r]
set mine [bench::stat_cpu_seconds [read $handle]]
close $handle
check "this process reads a plausible time" {$mine >= 0 && $mine < 600}

finish bench_cpu_test
