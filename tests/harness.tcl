# Test harness

set passed 0
set failed 0
set missed {}

proc check {name condition} {
    global passed failed
    if {[catch {uplevel 1 [list expr $condition]} result]} {
        puts "error in $name: $result"
        set result 0
    }
    if {$result} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

# A case known to fail stays in the suite as a listed miss, which does not fail the run.
# An error inside the case is no miss, so it fails the run.
proc known_miss {name condition reason} {
    global passed failed missed
    if {[catch {uplevel 1 [list expr $condition]} result]} {
        incr failed
        puts "FAIL  $name: error in a listed miss: $result"
        return
    }
    if {$result} {
        incr passed
        puts "pass  $name (listed as a miss, now passing)"
    } else {
        lappend missed $name
        puts "MISS  $name: $reason"
    }
}

proc raises {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [string match $pattern $message]
    }
    return 0
}

proc finish {suite} {
    global passed failed missed
    if {[llength $missed] > 0} {
        puts "$suite: listed misses: [join $missed {; }]"
    }
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
