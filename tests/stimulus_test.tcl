# Stimulus tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root channel stimulus.tcl]

set passed 0
set failed 0

proc check {name condition {detail ""}} {
    global passed failed
    if {$condition} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
    flush stdout
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# PRBS7 period and first bits
set bits [stimulus::prbs7 127 254]
check "prbs7 repeats after 127 bits" [expr {[lrange $bits 0 126] eq [lrange $bits 127 253]}]
set shortest 127
for {set period 1} {$period < 127} {incr period} {
    if {[lrange $bits 0 [expr {126 - $period}]] eq [lrange $bits $period 126]} {
        set shortest $period
        break
    }
}
check "prbs7 has no shorter period" [expr {$shortest == 127}] "(found $shortest)"
set ones [llength [lsearch -all [lrange $bits 0 126] 1]]
check "prbs7 holds 64 ones a period" [expr {$ones == 64}] "(found $ones)"

# Step x^7 + x^6 + 1 by hand from all ones: 1111111 -> 1111110 -> ... -> 1000000 -> 0000001
set expected {0 0 0 0 0 0 1 0 0 0 0 0 1 1}
set first [stimulus::prbs7 127 14]
check "prbs7 first bits from seed 127" [expr {$first eq $expected}] "(got $first)"
check "prbs7 first bit from seed 1" [expr {[stimulus::prbs7 1 1] eq {0}}]

# Gray map both ways
set symbols [stimulus::gray_symbols {0 0 0 1 1 1 1 0}]
check "gray 00 01 11 10 give 0 1 2 3" [expr {$symbols eq {0 1 2 3}}] "(got $symbols)"
set pairs [stimulus::gray_bits {3 2 1 0}]
check "gray 3 2 1 0 give 10 11 01 00" [expr {$pairs eq {1 0 1 1 0 1 0 0}}] "(got $pairs)"
set round [stimulus::gray_bits [stimulus::gray_symbols $bits]]
check "gray round trip over PRBS7" [expr {$round eq $bits}]
set neighbours 1
foreach a {0 1 2} {
    set b [expr {$a + 1}]
    set differ 0
    foreach x [stimulus::gray_bits $a] y [stimulus::gray_bits $b] {
        incr differ [expr {$x != $y}]
    }
    if {$differ != 1} {
        set neighbours 0
    }
}
check "gray neighbours differ in one bit" $neighbours

# Levels, RLM and swing
lassign [stimulus::pam4_levels] v0 v1 v2 v3
set middle_eye [expr {$v2 - $v1}]
set outer_eye [expr {min($v1 - $v0, $v3 - $v2)}]
set mean_eye [expr {($v3 - $v0) / 3.0}]
set rlm [expr {min($middle_eye, $outer_eye) / $mean_eye}]
check "levels give RLM 0.94" [expr {abs($rlm - 0.94) < 1e-9}] "(got $rlm)"
check "outer eyes are the smaller" [expr {$outer_eye < $middle_eye}]
check "levels are symmetric" [expr {abs($v0 + $v3) < 1e-12 && abs($v1 + $v2) < 1e-12}]
set load_swing [expr {($v3 - $v0) * 100.0 / (100.0 + 2 * 50.0)}]
check "swing into 100 ohm is 400 mVppd" [expr {abs($load_swing - 0.4) < 1e-9}] "(got $load_swing)"

# PWL pair around the common mode
lassign [stimulus::pwl_pair {3 0} 125e-12 25e-12 100e-12 0.45] positive negative
regexp {pwl\((.*)\)} $positive -> points
set times {}
foreach {t v} $points {
    lappend times [expr {[string trimright $t p] * 1e-12}]
}
set ordered [expr {[lsort -real $times] eq $times && [llength [lsort -unique -real $times]] == [llength $times]}]
check "pwl times rise strictly" $ordered
set ramp [expr {[lindex $times 2] - [lindex $times 1]}]
check "pwl 20-80 % edge is 25 ps" [expr {abs(0.6 * $ramp - 25e-12) < 1e-15}] "(ramp [expr {$ramp * 1e12}] ps)"
set held [lindex $points 5]
regexp {pwl\((.*)\)} $negative -> other
check "pwl sides sum to twice vcm" [expr {abs($held + [lindex $other 5] - 0.9) < 1e-6}]
check "pwl holds the outer level" [expr {abs(($held - [lindex $other 5]) - $v3) < 1e-6}]

# Clock source
lassign [stimulus::clock_source ph0 ph0 100e-12] source resistor
check "clock through 50 ohm" [string match "rph0 ph0_source ph0 50" $resistor] "(got $resistor)"
check "clock keeps 50 % duty" [string match "*15.0000p 15.0000p 235.0000p 500.0000p)" $source] "(got $source)"

# Bad arguments
check "prbs7 refuses seed 0" [fails {stimulus::prbs7 0 10}]
check "prbs7 refuses a negative count" [fails {stimulus::prbs7 5 -1}]
check "gray refuses an odd bit count" [fails {stimulus::gray_symbols {0 1 1}}]
check "gray refuses a bit of 2" [fails {stimulus::gray_symbols {0 2}}]
check "gray refuses symbol 4" [fails {stimulus::gray_bits {4}}]
check "pwl refuses symbol 4" [fails {stimulus::pwl_pair {1 4} 125e-12 25e-12 100e-12 0.45}]
check "pwl refuses an edge longer than the symbol" [fails {stimulus::pwl_pair {1 2} 125e-12 90e-12 200e-12 0.45}]
check "clock refuses a text delay" [fails {stimulus::clock_source ph0 ph0 soon}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
