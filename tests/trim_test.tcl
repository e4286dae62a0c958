# Trim bench and ladder run tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests trim_reference.tcl]
source [file join $root benches lib lane_measure.tcl]
source [file join $root benches lib bench_common.tcl]
source [file join $root benches trim.tcl]
set scratch [file join /tmp trim_test.[pid]]
file mkdir $scratch

# Ladder states with a known offset step, gain step and common mode
proc synthetic {offset_step gain_step {common 0.28}} {
    set states {}
    for {set code -32} {$code <= 31} {incr code} {
        set diffs {}
        for {set j 1} {$j <= 15} {incr j} {
            lappend diffs [expr {($j - 8) * 0.02 + $code * $offset_step}]
        }
        lappend states [list $diffs [lrepeat 15 $common]]
    }
    for {set code 0} {$code <= 127} {incr code} {
        set scale [expr {1.0 + ($code - 64) * $gain_step}]
        set diffs {}
        for {set j 1} {$j <= 15} {incr j} {
            lappend diffs [expr {($j - 8) * 0.02 * $scale}]
        }
        lappend states [list $diffs [lrepeat 15 $common]]
    }
    return $states
}

# check the figures of a clean ladder
puts "trim_test: figures"
set clean [trim::figures [synthetic 0.00125 0.003] 0.28]
check "offset range is the smaller direction" {abs([dict get $clean offset_range] - 0.03875) < 1e-9}
check "offset step" {abs([dict get $clean offset_step] - 0.00125) < 1e-9}
check "gain range is the smaller direction" {abs([dict get $clean gain_range] - 0.189) < 1e-9}
check "gain step" {abs([dict get $clean gain_step] - 0.003) < 1e-9}
check "clean ladder is monotonic" {[dict get $clean monotonic] == 1}
check "no common-mode error" {[dict get $clean cm_error] < 1e-12}
set shifted [trim::figures [synthetic 0.00125 0.003 0.285] 0.28]
check "common-mode error of 5 mV" {abs([dict get $shifted cm_error] - 0.005) < 1e-9}

# check a reversed trim and a single wrong step
set reversed [trim::figures [synthetic -0.00125 0.003] 0.28]
check "reversed offset is not monotonic" {[dict get $reversed monotonic] == 0 && [dict get $reversed offset_range] < 0}
set states [synthetic 0.00125 0.003]
set glitch [lindex $states 41]
lset glitch 0 [lmap d [lindex $glitch 0] {expr {$d - 0.002}}]
lset states 41 $glitch
set stepped [trim::figures $states 0.28]
check "one backward offset step is caught" {[dict get $stepped monotonic] == 0}
check "the backward step sets the largest step" {abs([dict get $stepped offset_step] - 0.00325) < 1e-9}
set states [synthetic 0.00125 0.003]
set glitch [lindex $states [expr {64 + 100}]]
lset glitch 0 [lmap d [lindex $glitch 0] {expr {$d * 0.99}}]
lset states [expr {64 + 100}] $glitch
check "one backward gain step is caught" {[dict get [trim::figures $states 0.28] monotonic] == 0}
check "short state list fails" {[raises {trim::figures [lrange [synthetic 0.00125 0.003] 0 190] 0.28} "*191 ladder states*"]}

# check the worst in both orders
puts "trim_test: worst"
set small [trim::figures [synthetic 0.0011 0.0025] 0.28]
foreach order [list [list $clean $small] [list $small $clean]] name {forward backward} {
    set worst [trim::worst $order]
    check "worst offset range, $name" {abs([dict get $worst offset_range] - 0.0011 * 31) < 1e-9}
    check "worst offset step, $name" {abs([dict get $worst offset_step] - 0.00125) < 1e-9}
    check "worst gain range, $name" {abs([dict get $worst gain_range] - 0.0025 * 63) < 1e-9}
    check "worst gain step, $name" {abs([dict get $worst gain_step] - 0.003) < 1e-9}
}
check "one bad ladder clears monotonic" {[dict get [trim::worst [list $clean $reversed]] monotonic] == 0}

# check the code list
set codes [trim::codes]
check "192 codes" {[llength $codes] == 192}
check "offsets first, then gains" {[lindex $codes 0] eq {-32 64} && [lindex $codes 63] eq {31 64} && [lindex $codes 64] eq {0 0} && [lindex $codes end] eq {0 127}}

# check the trim elements against the decoding of neighbouring codes
puts "trim_test: elements"
set elements $model_runs::elements
check "28 elements" {[llength $elements] == 56}
set nominal [expected_trim_lines 0 64]
foreach {name codes} {gain_unit9 {0 72} gain_unit8 {0 63} gain_bit0 {0 65} gain_bit2 {0 68}
        offset_unit5 {8 64} offset_unit4 {-1 64} offset_bit0 {1 64} offset_bit2 {4 64}} {
    set other [expected_trim_lines {*}$codes]
    set differing [lsearch -all [lmap a $nominal b $other {expr {$a != $b}}] 1]
    set switched [model_runs::switch_element $nominal [dict get $elements $name]]
    if {$name in {gain_unit8 offset_unit4}} {
        set differing [lsearch -all [lmap a $nominal b $switched {expr {$a != $b}}] 1]
        check "$name is one of the lines code [join $codes ,] changes" {[llength [lsearch -all -inline -not -exact [lmap i $differing {expr {$i in [lsearch -all [lmap a $nominal b $other {expr {$a != $b}}] 1]}}] 1]] == 0}
    } else {
        check "$name switches exactly the lines of code [join $codes ,]" {[lmap a $nominal b $switched {expr {$a != $b}}] eq [lmap a $nominal b $other {expr {$a != $b}}]}
    }
}
check "offset elements switch a line and its complement" {[dict get $elements offset_unit3] eq {20 27} && [dict get $elements offset_bit1] eq {33 36}}

# check the ladder table reader
puts "trim_test: ladder table"
proc ladder_table {path rows {garble 0} {per_state 16}} {
    set handle [open $path w]
    set names {v-sweep v(vcm)}
    foreach k {0 1 2 3} {
        foreach side {p n} {
            for {set j 1} {$j <= 15} {incr j} {
                lappend names v(l$k$side$j)
            }
        }
    }
    puts $handle [join $names]
    for {set i 0} {$i < $rows} {incr i} {
        set state [expr {double($i) / $per_state}]
        set fields [list $state 0.28]
        foreach k {0 1 2 3} {
            for {set j 1} {$j <= 15} {incr j} {
                lappend fields [expr {0.28 + ($j - 8) * 0.01 + $k * 0.001 + $state * 1e-4}]
            }
            for {set j 1} {$j <= 15} {incr j} {
                lappend fields [expr {0.28 - ($j - 8) * 0.03}]
            }
        }
        if {$garble && $i == 8} {
            lset fields 5 nan
        }
        puts $handle [join $fields]
    }
    close $handle
}
set table [file join $scratch table.txt]
ladder_table $table 17 0 8
set states [model_runs::read_ladder_table $table 3 8]
check "three states read" {[llength $states] == 3}
set tap [lindex [dict get [lindex $states 2] ladders] 1 0 14]
check "tap difference of ladder 1, tap 15, state 2" {abs($tap - 0.2812) < 1e-9}
check "state 1 is the ninth row" {abs([lindex [dict get [lindex $states 1] ladders] 0 1 0] - [lindex [dict get [lindex $states 0] ladders] 0 1 0] - 0.5e-4) < 1e-9}
check "vcm read" {[dict get [lindex $states 0] vcm] == 0.28}
check "missing rows fail" {[raises {model_runs::read_ladder_table $table 4 8} "*17 rows for 4 states*"]}
ladder_table $table 33
set fine [model_runs::read_ladder_table $table 3]
check "sixteenth steps read at every state" {[llength $fine] == 3 && abs([lindex [dict get [lindex $fine 2] ladders] 1 0 14] - 0.2812) < 1e-9}
check "sixteenth steps read as eighths fail" {[raises {model_runs::read_ladder_table $table 3 8} "*33 rows for 3 states*"]}
ladder_table $table 17 1 8
check "garbled value fails" {[raises {model_runs::read_ladder_table $table 3 8} "*holds 'nan'*"]}
check "missing table fails" {[raises {model_runs::read_ladder_table [file join $scratch none.txt] 3} "*no ladder table*"]}

file delete -force $scratch
finish trim_test
