# Project tests

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set broken {}
set misses {}

# Run the test files side by side, each in its own interpreter, one a core. Each file's
# output is printed whole, in name order, as soon as it and every file before it have ended.
set tests [lsort [glob -nocomplain -directory [file join $root tests] *_test.tcl]]
if {[llength $tests] == 0} {
    puts "tests: no test files found"
    exit 1
}
set cores 1
catch {set cores [exec nproc]}
if {![string is integer -strict $cores] || $cores < 1} {
    set cores 1
}
puts "tests: [llength $tests] files, up to $cores at a time"

proc start_test {index} {
    global tests outputs running
    set pipe [open |[list tclsh [lindex $tests $index] 2>@1] r]
    fconfigure $pipe -blocking 0 -translation auto
    set outputs($index) ""
    incr running
    fileevent $pipe readable [list read_test $index $pipe]
}

proc read_test {index pipe} {
    global outputs statuses running
    append outputs($index) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set statuses($index) [catch {close $pipe}]
    incr running -1
    set ::changed 1
}

proc report_test {index} {
    global tests outputs statuses passed failed broken misses
    set name [file rootname [file tail [lindex $tests $index]]]
    set output [string trimright $outputs($index) \n]
    puts "tests: $name"
    puts $output
    foreach line [split $output \n] {
        if {[string match "MISS  *" $line]} {
            lappend misses "$name: [string range $line 6 end]"
        }
    }
    if {[regexp {(\d+) passed, (\d+) failed\s*$} $output -> ok bad]} {
        incr passed $ok
        incr failed $bad
        if {$statuses($index) && $bad == 0} {
            lappend broken $name
        }
    } else {
        lappend broken $name
    }
}

set running 0
set next 0
set reported 0
while {$reported < [llength $tests]} {
    while {$running < $cores && $next < [llength $tests]} {
        start_test $next
        incr next
    }
    while {$reported < [llength $tests] && [info exists statuses($reported)]} {
        report_test $reported
        incr reported
    }
    if {$reported < [llength $tests]} {
        vwait ::changed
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
