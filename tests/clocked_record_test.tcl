# Clocked record tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/front_end_pulse.tcl
        channel/stimulus.tcl} {
    source [file join $root $part]
}
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] clocked_record_test.[pid]]
file mkdir $scratch

# build the model from source
puts "clocked_record_test: building rx_model"
set library [lmap name {params analog logic measure} {file join $root model $name.cpp}]
set model [file join $scratch rx_model]
set status [catch {exec g++ -std=c++17 -O2 -o $model [file join $root model rx_model.cpp] {*}$library 2>@1} output]
check "rx_model builds" {$status == 0}
if {$status} {
    puts $output
    finish clocked_record_test
}

proc model_run {args} {
    global model scratch
    set status [catch {exec $model {*}$args 2> [file join $scratch stderr.txt]} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code -1
        }
    }
    set handle [open [file join $scratch stderr.txt]]
    set error [read $handle]
    close $handle
    return [list $code $output $error]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $text -> value]} {
        return "missing"
    }
    return $value
}

# tiny parameters with every code's clocked record replaced
set handle [open [file join $cases model_params_tiny.txt]]
set tiny [read $handle]
close $handle
proc with_clocked {name terms} {
    global tiny scratch
    set text [regsub -all -line {^clocked .*\n} $tiny ""]
    foreach code {0 1 2 3} {
        append text "clocked $code $terms\n"
    }
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# smallest eye of the tiny cursor (130 mV at the outer level, no ISI) under the clocked terms,
# worked here around the PRBS7 period as the model must
proc expected_eye {gain memory3 memory4 slew offset} {
    set symbols [stimulus::gray_symbols [stimulus::prbs7 1 254]]
    set levels {-1.0 -0.3846154 0.3846154 1.0}
    set period [llength $symbols]
    set held [lrepeat $period 0.0]
    for {set pass 0} {$pass < 30} {incr pass} {
        set next {}
        for {set n 0} {$n < $period} {incr n} {
            set level [lindex $levels [lindex $symbols $n]]
            set step [expr {$level - [lindex $levels [lindex $symbols [expr {($n - 1 + $period) % $period}]]]}]
            lappend next [expr {$gain * 0.13 * $level + $slew * $step * abs($step) + $offset
                + $memory3 * [lindex $held [expr {($n - 3 + $period) % $period}]]
                + $memory4 * [lindex $held [expr {($n - 4 + $period) % $period}]]}]
        }
        set held $next
    }
    set samples [lmap symbol $symbols value $held {list $symbol $value}]
    return [expr {[lane::smallest [lane::eye_openings $samples]] * 1e3}]
}

# reader: whole records and broken ones
puts "clocked_record_test: reader"
lassign [model_run phase [with_clocked neutral "0 1 0 0 0 0"]] code output
check "neutral record keeps the 80 mV eye" {$code == 0 && abs([figure $output eye_raw_mv_2] - 80.0) < 0.01}
set handle [open [file join $scratch no_code3.txt] w]
puts -nonewline $handle [regsub -line {^clocked 3 .*\n} $tiny ""]
close $handle
lassign [model_run phase [file join $scratch no_code3.txt]] code output error
check "missing record refused" {$code == 2 && [string match "*record 'clocked 3' missing*" $error]}
foreach {name terms pattern} {
    garbled "0 1 0 0x 0 0" "*'0x' is not a number*"
    short "0 1 0 0 0" "*record 'clocked 0' has 6 fields, not 7*"
    long "0 1 0 0 0 0 0" "*record 'clocked 0' has 8 fields, not 7*"
    gain "0 0 0 0 0 0" "*clocked gain at peaking code 0 must be positive*"
    memory "0 1 0.3 -0.2 0 0" "*clocked memory terms at peaking code 0 reach 0.5*"
    shift "2e-10 1 0 0 0 0" "*clocked shift at peaking code 0 exceeds a UI*"
} {
    lassign [model_run phase [with_clocked $name $terms]] code output error
    check "record with $name terms refused" {$code == 2 && [string match $pattern $error]}
}
set handle [open [file join $scratch cut.txt] w]
puts -nonewline $handle "[string trimright [regsub -line {^clocked 2 .*$} $tiny {clocked 2 0 1 0 0}]]\n"
close $handle
lassign [model_run phase [file join $scratch cut.txt]] code output error
check "record cut short refused" {$code == 2 && [string match "*record 'clocked 2' has 5 fields, not 7*" $error]}
set handle [open [file join $scratch bad_code.txt] w]
puts -nonewline $handle "$tiny\nclocked 4 0 1 0 0 0 0\n"
close $handle
lassign [model_run phase [file join $scratch bad_code.txt]] code output error
check "peaking code 4 refused" {$code == 2 && [string match "*peaking code '4'*" $error]}

# model: each term on the tiny cursor against the same sum worked here
puts "clocked_record_test: model terms"
foreach {name terms} {
    gain "0 0.5 0 0 0 0"
    offset "0 1 0 0 0 0.01"
    slew "0 1 0 0 -0.01 0"
    memory3 "0 1 0.1 0 0 0"
    memory4 "0 1 0 0.1 0 0"
    memory3_negative "0 1 -0.1 0 0 0"
} {
    lassign [model_run phase [with_clocked $name $terms]] code output
    set expected [expected_eye {*}[lrange $terms 1 end]]
    set eye [figure $output eye_raw_mv_1]
    set eyes($name) $eye
    check "eye with $name terms is [format %.2f $expected] mV" {$code == 0 && abs($eye - $expected) < 0.011}
}
check "half gain halves the eye" {abs($eyes(gain) - 40.0) < 0.011}
check "offset leaves the eye" {abs($eyes(offset) - 80.0) < 0.011}

# Steps that overshoot open the eye at the flat top to 60.83 mV, and the phase search may do better.
lassign [model_run phase [with_clocked overshoot "0 1 0 0 0.01 0"]] code output
check "overshooting steps close the eye less than slow ones" {$code == 0 && $eyes(slew) < 36.3
    && [figure $output eye_raw_mv_1] > 60.82}
foreach {name shift phase} {later 2e-11 160.0 earlier -2e-11 200.0} {
    lassign [model_run phase [with_clocked $name "$shift 1 0 0 0 0"]] code output
    check "lane sampling 20 ps $name moves the model's phase to $phase ps" {$code == 0
        && [figure $output phase_ps_1] == $phase && abs([figure $output eye_raw_mv_1] - 80.0) < 0.011}
}
check "memory at 3 and 4 UI differ" {abs($eyes(memory3) - $eyes(memory4)) > 0.1 || abs($eyes(memory3) - $eyes(memory3_negative)) > 0.1}

# fit: held values made from a known record and known terms come back
puts "clocked_record_test: fit"
set step 2e-12
set record {}
for {set i 0} {$i < 1000} {incr i} {
    set t [expr {$i * $step}]
    lappend record [expr {$t < 400e-12 ? 0.0 : 0.12 * exp(-1.0 * (($t - 560e-12) / 70e-12) ** 2) + 0.01 * exp(-1.0 * (($t - 700e-12) / 90e-12) ** 2)}]
}
set levels [stimulus::pam4_levels]
set symbols $pulse::clocked_symbols
proc synthetic_held {record step levels symbols sample shift gain memory3 memory4 slew offset {cubic 0.0}} {
    set outer [lindex $levels 3]
    set held {}
    set values {}
    for {set s 0} {$s < [llength $symbols]} {incr s} {
        set u 0.0
        for {set k -2} {$k <= 12} {incr k} {
            set m [expr {$s - $k}]
            if {$m >= 0 && $m < [llength $symbols]} {
                set u [expr {$u + [lindex $levels [lindex $symbols $m]] / $outer * [pulse::record_at $record $step [expr {$sample + $shift + $k * 125e-12}]]}]
            }
        }
        set d [expr {$s == 0 ? 0.0 : ([lindex $levels [lindex $symbols $s]] - [lindex $levels [lindex $symbols [expr {$s - 1}]]]) / $outer}]
        set y [expr {$gain * $u + $slew * $d * abs($d) + $offset}]
        if {$s >= 3} {
            set y [expr {$y + $memory3 * [lindex $values [expr {$s - 3}]]}]
        }
        if {$s >= 4} {
            set y [expr {$y + $memory4 * [lindex $values [expr {$s - 4}]]}]
        }
        set y [expr {$y - $cubic * $y ** 3}]
        lappend values $y
        lappend held [list $s $y]
    }
    return $held
}
foreach {name shift memory3 memory4 slew} {
    late 6e-12 0.03 -0.01 -0.004
    early -6e-12 -0.01 0.03 0.004
} {
    set held [synthetic_held $record $step $levels $symbols 560e-12 $shift 0.9 $memory3 $memory4 $slew 0.002]
    set fit [pulse::fit_clocked $record $step $levels $symbols $held 560e-12]
    check "$name: shift [expr {$shift * 1e12}] ps found" {abs([dict get $fit shift] - $shift) < 0.5e-12}
    check "$name: gain 0.9 found" {abs([dict get $fit gain] - 0.9) < 1e-3}
    check "$name: memory $memory3 at 3 UI and $memory4 at 4 UI found" {abs([dict get $fit memory3] - $memory3) < 1e-3
        && abs([dict get $fit memory4] - $memory4) < 1e-3}
    check "$name: slew $slew found" {abs([dict get $fit slew] - $slew) < 1e-4}
    check "$name: offset 2 mV found" {abs([dict get $fit offset] - 0.002) < 1e-4}
}

# the same through a compressing transfer, y = u - 1.5 u^3
set transfer {}
for {set i -60} {$i <= 60} {incr i} {
    set u [expr {$i * 0.005}]
    lappend transfer $u [expr {$u - 1.5 * $u ** 3}]
}
set held [synthetic_held $record $step $levels $symbols 560e-12 6e-12 0.9 0.03 -0.01 -0.004 0.002 1.5]
set fit [pulse::fit_clocked $record $step $levels $symbols $held 560e-12 $transfer]
check "through the transfer: gain 0.9 and memory 0.03 found" {abs([dict get $fit gain] - 0.9) < 3e-3
    && abs([dict get $fit memory3] - 0.03) < 2e-3 && abs([dict get $fit shift] - 6e-12) < 0.5e-12}
set plain [pulse::fit_clocked $record $step $levels $symbols $held 560e-12]
check "without the transfer the compression lands in the gain" {[dict get $plain gain] < [dict get $fit gain] - 0.005}
check "transfer input of 0.1 - 1.5e-3 is 0.1" {abs([pulse::transfer_input $transfer 0.0985] - 0.1) < 1e-4}
check "transfer input of a negative value" {abs([pulse::transfer_input $transfer -0.0985] + 0.1) < 1e-4}
check "value beyond the transfer fails" {[raises {pulse::transfer_input $transfer 0.5} "*outside the transfer*"]}
check "falling transfer fails" {[raises {pulse::transfer_input {0 0 0.1 0.1 0.2 0.05 0.3 0.3} 0.07} "*does not rise*"]}
check "odd transfer fails" {[raises {pulse::transfer_input {0 0 0.1} 0.05} "*not pairs*"]}
check "garbled transfer fails" {[raises {pulse::transfer_input {0 0 0.1 0.1x} 0.05} "*holds*"]}
check "flat end beyond the value is no fault" {abs([pulse::transfer_input {-0.2 -0.1 0.0 0.0 0.2 0.1 0.3 0.1} 0.05] - 0.1) < 1e-9}
set held [synthetic_held $record $step $levels $symbols 560e-12 6e-12 0.9 0.03 -0.01 -0.004 0.002]

# four codes: the lane's delay takes the mean shift and each record keeps the rest
set held_by_code [dict create]
set result [dict create ck_delay 30e-12]
foreach code {0 1 2 3} shift {2e-12 4e-12 6e-12 12e-12} {
    dict set result code$code time 160e-12
    dict set held_by_code $code [synthetic_held $record $step $levels $symbols 560e-12 $shift 0.9 0.02 0 0 0]
}
set fits [pulse::clocked_fits $result $held_by_code [lrepeat 4 $record] $step {}]
check "phase-to-sample delay is the gate delay plus the mean shift of 6 ps" {abs([dict get $fits sample_delay] - 36e-12) < 0.3e-12}
check "each code keeps its shift less the mean" {abs([dict get $fits fits 0 shift] + 4e-12) < 0.3e-12
    && abs([dict get $fits fits 3 shift] - 6e-12) < 0.3e-12}
check "gate delay passed on" {[dict get $fits gate_delay] == 30e-12}

set garbled [lreplace $held 10 10 {10 0.1x}]
check "garbled held value fails" {[raises {pulse::fit_clocked $record $step $levels $symbols $garbled 560e-12} "*garbled*"]}
check "too few held values fail" {[raises {pulse::fit_clocked $record $step $levels $symbols [lrange $held 0 10] 560e-12} "*can be fitted*"]}
check "empty record fails" {[raises {pulse::fit_clocked {} $step $levels $symbols $held 560e-12} "*empty*"]}
set far [synthetic_held $record $step $levels $symbols 560e-12 60e-12 0.9 0 0 0 0]
check "a shift beyond the search fails" {[raises {pulse::fit_clocked $record $step $levels $symbols $far 560e-12} "*end of the search*"]}

# held values read ahead of each slice's own strobe
puts "clocked_record_test: held values from a table"
set path [file join $scratch clocked.txt]
set handle [open $path w]
set names {time}
foreach k {0 1 2 3} {
    lappend names v(ckc$k) v(xadc$k.holdp) v(xadc$k.holdn)
}
puts $handle [join $names " "]
set base [pulse::clocked_base 250e-12]
for {set i 0} {$i <= 2300} {incr i} {
    set t [expr {$i * 2e-12}]
    set row [list $t]
    foreach k {0 1 2 3} {
        # strobe 40 ps after each sample, the hold node at 10 mV times the sample's index
        set phase [expr {fmod($t - $base - $k * 125e-12 + 4 * 500e-12, 500e-12)}]
        set ckc [expr {($phase > 40e-12 && $phase < 290e-12) ? 0.7 : 0.0}]
        set index [expr {int(floor(($t - $base - $k * 125e-12) / 500e-12)) * 4 + $k}]
        lappend row $ckc [expr {0.3 + 0.005 * $index}] [expr {0.3 - 0.005 * $index}]
    }
    puts $handle [join $row " "]
}
close $handle
set held [pulse::clocked_held $path standin 250e-12 0.7]
set first [expr {int(round(($base - $pulse::clocked_start - 250e-12) / 125e-12))}]
check "first held value belongs to symbol $first" {[lindex $held 0 0] == $first}
check "held values follow the slices in turn" {abs([lindex $held 0 1]) < 1e-9 && abs([lindex $held 5 1] - 0.05) < 1e-9
    && abs([lindex $held 6 1] - 0.06) < 1e-9}
check "every strobe in the run read" {[llength $held] >= 30}
check "missing table fails" {[raises {pulse::clocked_held [file join $scratch none.txt] standin 250e-12 0.7} "*no waveform table*"]}
check "missing column fails" {[raises {pulse::clocked_held $path real 250e-12 0.7} "*column*missing*"]}

# clocked stand-in from a comparator netlist
puts "clocked_record_test: clocked stand-in"
set text [pulse::clocked_standin_text [file join $cases standin_comparator.spice]]
check "stand-in comparator keeps the ports" {[string first ".subckt rx_comparator_x15 inp inn refp refn clk outp outn vdd vss" $text] >= 0}
check "every element at m=15" {[regexp -all -line {m=15$} $text] == 4 && ![regexp -line {m=1$} $text]}
check "references on vcm, clocked by ckc" {[string first "xcomp8 holdp holdn vcm vcm ckc codep coden vdd vss rx_comparator_x15" $text] >= 0}
check "netlist without the comparator fails" {[raises {pulse::clocked_standin_text [file join $cases mismatch_cells.spice]} "*no rx_comparator*"]}
check "element without m=1 fails" {[raises {pulse::clocked_standin_text [file join $cases standin_comparator_unscaled.spice]} "*without m=1*"]}
check "missing netlist fails" {[raises {pulse::clocked_standin_text [file join $scratch none.spice]} "*no such file*"]}

file delete -force $scratch
finish clocked_record_test
