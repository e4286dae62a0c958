# Lane capture and replay tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib lane_cosim.tcl]
set scratch [file join /tmp lane_cosim_test.[pid]]
file mkdir $scratch

set first_rise 1500
set base [expr {$first_rise + 250}]

# Gray-coded PRBS7 levels as the stimulus sends them, and the code of each level
proc stimulus_levels {count} {
    set state 1
    set levels {}
    for {set n 0} {$n < $count} {incr n} {
        set msb [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $msb) & 127}]
        set lsb [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $lsb) & 127}]
        lappend levels [expr {$msb ? ($lsb ? 2 : 3) : ($lsb ? 1 : 0)}]
    }
    return $levels
}
set level_codes {1 5 10 14}
set levels [stimulus_levels 400]

# capture a digital stream in the deck's capture copies
proc run_capture {name parameters} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set command [list iverilog -g2012 -s lane_cosim_stimulus -o [file join $folder capture.vvp]]
    dict for {key value} $parameters {
        lappend command -Plane_cosim_stimulus.$key=$value
    }
    lappend command [file join $root tests cases lane_cosim_stimulus.sv] \
        [file join $root benches lib lane_cosim.sv] [file join $root rtl rx_capture.sv]
    exec {*}$command 2>@1
    lane_cosim::run_vvp $folder capture.vvp
    puts "lane cosim: captured $name"
    return $folder
}

# replay a folder's captures through the logic, judged words from symbol first
proc run_replay {folder first} {
    global base first_rise
    set settings [dict create FIRST_RISE $first_rise C_MAIN 256]
    set first_count [expr {$base + 125 * ($first + 15) + $lane_cosim::latency}]
    dict set settings BURST_END [lane_cosim::place_words $folder $settings $first_count]
    dict set settings CLEAR_AT [expr {$first_count - 2000}]
    dict set settings STOP_AT [expr {$first_count + 2000 * 9 + 650}]
    lane_cosim::run_vvp $folder [lane_cosim::compile_replay $folder replay $settings]
    puts "lane cosim: replayed [file tail $folder]"
    return $first_count
}

# codes a copy took, by instant
proc captured {folder copy} {
    global base
    set rows [lane_cosim::read_captures [file join $folder captured_$copy.txt]]
    return [lane_cosim::captures_by_instant $rows $base [lane_cosim::copy_shift $copy]]
}

proc code_of {found instant} {
    return [lindex [dict get $found $instant] 1]
}

# first logged edge at which a copy's errors are above zero
proc first_error {path} {
    foreach row [lane_cosim::read_counts $path] {
        if {[lindex $row 5] > 0} {
            return [expr {[lindex $row 0] - 10}]
        }
    }
    return -1
}

# codes latched 100 ps after sampling: every copy takes each symbol's own code
set clean [run_capture clean [dict create FIRST_RISE $first_rise]]
foreach copy {nominal early late} {
    set found($copy) [captured $clean $copy]
    check "clean stream, $copy copy takes every symbol" {
        ![catch {lane_cosim::require_instants $found($copy) 0 390 $copy}]}
    set wrong 0
    for {set n 0} {$n < 390} {incr n} {
        if {[code_of $found($copy) $n] != [lindex $level_codes [lindex $levels $n]]} {
            incr wrong
        }
    }
    check "clean stream, $copy copy takes the codes sent" {$wrong == 0}
}
check "capture log keeps the thermometer bits" {[lindex [dict get $found(nominal) 1] 0] eq
    [format %04x [expr {(1 << [lindex $level_codes [lindex $levels 1]]) - 1}]]}

# codes latched 300 ps after sampling: the early copy, 225 ps after, takes its sub-ADC's last symbol
set slow [run_capture slow [dict create FIRST_RISE $first_rise SETTLE 300]]
set early_previous 0
set late_own 0
set nominal_own 0
set early [captured $slow early]
set late [captured $slow late]
set nominal [captured $slow nominal]
for {set n 8} {$n < 390} {incr n} {
    set sent [lindex $level_codes [lindex $levels $n]]
    set before [lindex $level_codes [lindex $levels [expr {$n - 4}]]]
    incr early_previous [expr {[code_of $early $n] == $before}]
    incr late_own [expr {[code_of $late $n] == $sent}]
    incr nominal_own [expr {[code_of $nominal $n] == $sent}]
}
check "slow codes: the early copy takes the previous symbol" {$early_previous == 382}
check "slow codes: the nominal and late copies take their own" {$nominal_own == 382 && $late_own == 382}

# clean replay: eight judged words without error, each copy synchronised at the check
set first [expr {4 * 20}]
set first_count [run_replay $clean $first]
set last_count [expr {$first_count + 2000 * 7}]
foreach copy {nominal early late} {
    lassign [lane_cosim::final_counts [file join $clean counts_$copy.txt] [expr {$last_count + 250}]] bits errors sync state
    check "clean replay, $copy copy at the check and in sync" {$state == 6 && $sync == 1}
    check "clean replay, $copy copy has no error" {$errors == 0}
    check "clean replay, $copy copy counts eight words" {$bits == 256}
}

# The latency: a symbol flipped at the end of a judged word shows on that word's edge,
# and one flipped a symbol later shows a word later.
set flipped [expr {$first + 16 * 3 + 15}]
set at_edge [run_capture last [dict create FIRST_RISE $first_rise FLIP $flipped]]
run_replay $at_edge $first
set after_edge [run_capture next [dict create FIRST_RISE $first_rise FLIP [expr {$flipped + 1}]]]
run_replay $after_edge $first
check "a word's last symbol is counted on its edge" {
    [first_error [file join $at_edge counts_nominal.txt]] == $first_count + 2000 * 3}
check "the next symbol is counted a word later" {
    [first_error [file join $after_edge counts_nominal.txt]] == $first_count + 2000 * 4}

# a symbol that no copy captured fails the judged window
set gap [dict remove $found(nominal) [expr {$first + 17}]]
check "a missing capture fails" {[raises {lane_cosim::require_instants $gap $first [expr {$first + 127}] nominal} "*no code of symbol*"]}

# a capture off the symbol grid or of the wrong sub-ADC fails
check "capture off the grid fails" {[raises {lane_cosim::captures_by_instant {{2130 0 0001 1}} $base 0} "*off the symbol grid*"]}
check "capture of the wrong sub-ADC fails" {[raises {lane_cosim::captures_by_instant {{2125 1 0001 1}} $base 0} "*holds instant*"]}
check "early shift is negative" {[lane_cosim::copy_shift early] == -$lane_cosim::shift && [lane_cosim::copy_shift late] == $lane_cosim::shift}

# garbled and missing logs fail
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
set garbled [file join $scratch garbled.txt]
write_file $garbled "# time_ps word state sync bits errors peak offset0 gain0 c_main\n100 1 6 1 32 x 0 0 64 256\n"
check "garbled counter log fails" {[raises {lane_cosim::read_counts $garbled} "*garbled*"]}
check "missing counter log fails" {[raises {lane_cosim::read_counts [file join $scratch none.txt]} "*no counter log*"]}
check "no count before the stop fails" {[raises {lane_cosim::final_counts [file join $clean counts_nominal.txt] 10} "*no word counted*"]}
write_file $garbled "# time_ps adc therm code\n2125 0 00zz 3\n"
check "garbled capture log fails" {[raises {lane_cosim::read_captures $garbled} "*garbled*"]}
write_file $garbled "# time_ps adc therm code\n"
check "empty capture log fails" {[raises {lane_cosim::read_captures $garbled} "*empty capture log*"]}
check "missing capture log fails" {[raises {lane_cosim::read_captures [file join $scratch none.txt]} "*no capture log*"]}

# the replay itself refuses a missing or garbled capture log
set broken [file join $scratch broken]
file mkdir $broken
foreach copy {nominal early} {
    file copy [file join $clean captured_$copy.txt] $broken
}
check "replay without a capture log fails" {[raises {run_replay $broken $first} "*no capture log*"]}
write_file [file join $broken captured_late.txt] "# time_ps adc therm code\n2125 0 1\n"
check "replay of a garbled capture log fails" {[raises {run_replay $broken $first} "*garbled*"]}

file delete -force $scratch
finish "lane cosim"
