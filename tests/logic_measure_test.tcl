# Logic bench figure tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_measure_test.[pid]]
file mkdir $scratch

# build the figures and their tests against the model
puts "logic_measure_test: building"
set sources [list [file join $root tb logic_measure_test.cpp] [file join $root tb logic_measure.cpp]]
foreach name {params analog logic measure} {
    lappend sources [file join $root model $name.cpp]
}
set program [file join $scratch logic_measure_test]
set status [catch {exec g++ -std=c++17 -O1 -I[file join $root model] -I[file join $root tb] \
    -o $program {*}$sources 2>@1} output]
check "figure tests build" {$status == 0}
if {$status} {
    puts $output
    finish logic_measure_test
}

# run them, one check a line
puts "logic_measure_test: running"
set params [file join $root tests cases model_params_tt.txt]
set status [catch {exec $program $params $scratch 2>@1} output]
set lines 0
foreach line [split $output \n] {
    if {[regexp {^(pass|FAIL)  (.*)$} $line -> verdict name]} {
        incr lines
        check $name {$verdict eq "pass"}
    }
}
check "figure tests ran and ended cleanly" {$lines >= 25 && !$status && [regexp {, 0 failed} $output]}

file delete -force $scratch
finish logic_measure_test
