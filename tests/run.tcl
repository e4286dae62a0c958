# Project tests

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set broken {}
set misses {}

# run each test file in its own interpreter
foreach test [lsort [glob -nocomplain -directory [file join $root tests] *_test.tcl]] {
    set name [file rootname [file tail $test]]
    puts "tests: $name"
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    foreach line [split $output \n] {
        if {[string match "MISS  *" $line]} {
            lappend misses "$name: [string range $line 6 end]"
        }
    }
    if {[regexp {(\d+) passed, (\d+) failed\s*$} $output -> ok bad]} {
        incr passed $ok
        incr failed $bad
        if {$status && $bad == 0} {
            lappend broken $name
        }
    } else {
        lappend broken $name
    }
}

if {[llength $broken] > 0} {
    puts "tests: no clean summary from [join $broken {, }]"
    incr failed [llength $broken]
}
if {[llength $misses] > 0} {
    puts "tests: [llength $misses] listed misses, which do not fail the run:"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
