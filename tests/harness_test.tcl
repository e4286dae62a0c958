# Harness tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]

# run a small suite in its own interpreter, return its exit status and output
proc suite {body} {
    global root
    set path [file join [pwd] harness_case_[pid].tcl]
    set handle [open $path w]
    puts $handle "source [list [file join $root tests harness.tcl]]"
    puts $handle $body
    puts $handle "finish case"
    close $handle
    set status [catch {exec tclsh $path 2>@1} output]
    file delete $path
    return [list $status $output]
}

cd [file join $root tests]
puts "harness_test: listed misses"
lassign [suite {known_miss "fails as known" {1 == 2} "known reason"}] status output
check "a failing listed miss does not fail the suite" {$status == 0 && [string match "*MISS  fails as known*" $output]}
lassign [suite {known_miss "passes now" {1 == 1} "known reason"}] status output
check "a passing listed miss is counted as passed" {$status == 0 && [string match "*1 passed, 0 failed*" $output]}
lassign [suite {known_miss "broken case" {[no_such_command] > 1} "known reason"}] status output
check "an error inside a listed miss fails the suite" {$status != 0 && [string match "*FAIL  broken case*" $output]}
lassign [suite {check "broken check" {[no_such_command] > 1}}] status output
check "an error inside a check fails the suite" {$status != 0 && [string match "*FAIL  broken check*" $output]}

finish harness_test
