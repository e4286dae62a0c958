# Test harness

set passed 0
set failed 0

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

proc raises {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [string match $pattern $message]
    }
    return 0
}

proc finish {suite} {
    global passed failed
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
