# Receiver model tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test.[pid]]
file mkdir $scratch

# build the model and its unit tests from source
set library [lmap name {params analog logic measure} {file join $root model $name.cpp}]
foreach {program main} {rx_model rx_model unit_test unit_test} {
    puts "model_test: building $program"
    set status [catch {exec g++ -std=c++17 -O2 -o [file join $scratch $program] \
        [file join $root model $main.cpp] {*}$library 2>@1} output]
    check "$program builds" {$status == 0}
    if {$status} {
        puts $output
        finish model_test
    }
}
set model [file join $scratch rx_model]

# run a model command: exit status, stdout and stderr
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

# figure printed as 'name = number'
proc figure {text name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $text -> value]} {
        return "missing"
    }
    return $value
}

# unit tests, one check a line
puts "model_test: unit tests"
set status [catch {exec [file join $scratch unit_test] 2>@1} output]
set lines 0
foreach line [split $output \n] {
    if {[regexp {^(pass|FAIL)  (.*)$} $line -> verdict name]} {
        incr lines
        check "unit: $name" {$verdict eq "pass"}
    }
}
check "unit tests ran and ended cleanly" {$lines > 40 && !$status && [regexp {0 failed} $output]}

# parameter reader, good files
puts "model_test: parameter reader"
lassign [model_run phase [file join $cases model_params_tiny.txt]] code output
check "tiny parameters read" {$code == 0 && [figure $output phase_ps_0] ne "missing"}
lassign [model_run phase [file join $cases model_params_tt.txt]] code output
check "synthetic tt parameters read" {$code == 0 && [figure $output eye_raw_mv_2] > 30}

# parameter reader, bad files: status 2 and the line that is wrong
foreach {name pattern} {
    empty   "*empty parameter file*"
    title   "*:1: first line must read*"
    number  "*:3: '0.7x' is not a number*"
    count   "*:3: record 'levels' has 3 fields, not 4*"
    repeat  "*:5: record 'vdd' repeated (first on line 3)*"
    unknown "*:3: unknown record 'gain_step'*"
    short   "*record '*' missing*"
    pulse   "*:2: record 'pulse 0' has 6 fields, not 7*"
    element "*:2: unknown trim element 'gain_unit16'*"
    cut     "*:146: last line has no newline*"
} {
    lassign [model_run phase [file join $cases model_bad_$name.txt]] code output error
    check "bad file '$name' refused" {$code == 2 && [string match $pattern $error]}
}
lassign [model_run phase [file join $cases no_such_file.txt]] code output error
check "missing file refused" {$code == 2 && [string match "*cannot open*" $error]}

# a record left out of an otherwise whole file
set handle [open [file join $cases model_params_tiny.txt]]
set text [read $handle]
close $handle
set handle [open [file join $scratch no_levels.txt] w]
puts -nonewline $handle [regsub -line {^levels .*\n} $text ""]
close $handle
lassign [model_run phase [file join $scratch no_levels.txt]] code output error
check "missing record named" {$code == 2 && [string match "*record 'levels' missing*" $error]}
set handle [open [file join $scratch two_gains.txt] w]
puts -nonewline $handle "$text\nadc 2 gain 1\n"
close $handle
lassign [model_run phase [file join $scratch two_gains.txt]] code output error
check "repeated sub-ADC record named" {$code == 2 && [string match "*record 'adc 2 gain' repeated*" $error]}

# Peak-distortion margin on the tiny set. At -0.1 UI the levels read 50 and 130 mV, 80 mV apart,
# but c_main 256 puts the slicer at 80 mV, 30 mV from level 2, so the opening is 60 mV. At +0.1 UI
# they read 50 and 110 mV about the same slicer, 60 mV.
puts "model_test: margin"
set codes [file join $cases model_codes_tiny.txt]
foreach adc {0 3} {
    lassign [model_run margin [file join $cases model_params_tiny.txt] --codes $codes --offset -0.1 --adc $adc] code early
    lassign [model_run margin [file join $cases model_params_tiny.txt] --codes $codes --offset 0.1 --adc $adc] code late
    check "margin of sub-ADC $adc at -0.1 UI is 60 mV" {abs([figure $early margin_mv] - 60.0) < 1e-6}
    check "margin of sub-ADC $adc at +0.1 UI is 60 mV" {abs([figure $late margin_mv] - 60.0) < 1e-6}
    check "eye at -0.1 UI is 80 mV between the levels" {
        [string match "*openings between the levels 80.000, 100.000 and 80.000 mV*" $early]}
}
lassign [model_run margin [file join $cases model_params_tiny.txt] --codes [file join $cases none.txt] \
    --offset 0.1 --adc 0] code output error
check "margin without codes refused" {$code == 2}

# printed terms of a known record with clocked terms, worked out by hand in the case file
puts "model_test: margin terms"
set clocked [file join $cases model_params_clocked.txt]
lassign [model_run margin $clocked --codes $codes --offset -0.1 --adc 0 --terms] code output
check "terms run" {$code == 0 && abs([figure $output margin_mv] - 20.0) < 1e-6}
foreach {name value} {
    eye_level 2  centre_mv 74.083  pd_cursors_mv 5.917  pd_tail_mv 0  pd_memory_mv 7.732  pd_slicer_mv 11.894
    open_mv 48.540  sigma_front_mv 1.0526  sigma_comparator_mv 0  sigma_jitter_mv 0  sigma_mv 1.0526
    q_sigma_mv 5.000  open_noise_mv 38.540  quantised_noiseless_mv 60  quantised_mv 20
    open_without_gain_mv 37.735  open_without_slew_mv 56.702  open_without_memory_mv 56.332
    open_without_offset_mv 54.600  quantised_without_gain_mv 20  quantised_without_slew_mv 60
    quantised_without_memory_mv 60  quantised_without_offset_mv 60
    gain_outer 0.9  slew_full_mv 8.000  memory_bound_mv 3.957  offset_left_mv 3.000
} {
    set printed [figure $output $name]
    check "term $name is $value" {$printed ne "missing" && abs($printed - $value) < 1.5e-3}
}
check "terms add up to the opening" {abs([figure $output centre_mv] - [figure $output pd_cursors_mv]
    - [figure $output pd_tail_mv] - [figure $output pd_memory_mv] - [figure $output pd_slicer_mv]
    - [figure $output open_mv]) < 2e-3}
lassign [model_run margin $clocked --codes $codes --offset -0.1 --adc 0] code output
check "no terms unless asked" {$code == 0 && [figure $output open_mv] eq "missing"}

# codes beyond their register ranges
lassign [model_run margin [file join $cases model_params_tiny.txt] --codes [file join $cases model_codes_bad_main.txt] \
    --offset 0.1 --adc 0] code output error
check "c_main of 5000 refused" {$code == 2 && [string match "*code_c_main = 5000 is outside its register range 0 to 511*" $error]
    && [figure $output margin_mv] eq "missing"}
set handle [open $codes]
set codes_text [read $handle]
close $handle
foreach {name value} {code_h -2048 code_c_pre 256 code_c_dc 8192} {
    set handle [open [file join $scratch bad_$name.txt] w]
    puts -nonewline $handle [regsub -line "^$name = .*\$" $codes_text "$name = $value"]
    close $handle
    lassign [model_run margin [file join $cases model_params_tiny.txt] --codes [file join $scratch bad_$name.txt] \
        --offset 0.1 --adc 0] code output error
    check "$name of $value refused" {$code == 2 && [string match "*$name = $value is outside*" $error]}
}

# pulse figures of a known record: h0 100 mV, ISI 21 mV
puts "model_test: pulse"
set pulse_params [file join $cases model_params_pulse.txt]
set pulse_codes [file join $cases model_codes_pulse.txt]
lassign [model_run pulse $pulse_params --codes $pulse_codes] code output
check "pulse runs" {$code == 0}
check "cursor of the known pulse, 100 mV" {abs([figure $output cursor_mv] - 100.0) < 1e-3}
check "ISI sum of the known pulse, 0.21" {abs([figure $output isi_sum] - 0.21) < 1e-4}
check "peak of the known pulse, 121 mV" {abs([figure $output peak_mv] - 121.0) < 1e-3}

# codes at another peaking code or phase
proc pulse_codes {name peak phase} {
    global pulse_codes scratch
    set handle [open $pulse_codes]
    set text [read $handle]
    close $handle
    set text [regsub -line {^code_peak = .*$} $text "code_peak = $peak"]
    set text [regsub -line {^code_phase_ps = .*$} $text "code_phase_ps = $phase"]
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
lassign [model_run pulse $pulse_params --codes [pulse_codes doubled 1 400.0]] code output
check "doubled pulse at code 1: 200 mV, 0.21, 242 mV" {$code == 0 && abs([figure $output cursor_mv] - 200.0) < 1e-3
    && abs([figure $output isi_sum] - 0.21) < 1e-4 && abs([figure $output peak_mv] - 242.0) < 1e-3}
lassign [model_run pulse $pulse_params --codes [pulse_codes late 0 525.0]] code output
check "one UI late takes h1 as the cursor" {$code == 0 && abs([figure $output cursor_mv] - 10.0) < 1e-3
    && abs([figure $output isi_sum] - 10.9) < 1e-3}
lassign [model_run pulse $pulse_params --codes [pulse_codes early 0 275.0]] code output error
check "negative cursor one UI early refused" {$code == 1 && [string match "*no positive cursor*" $error]}
lassign [model_run pulse $pulse_params --codes [pulse_codes inverted 2 400.0]] code output error
check "inverted pulse refused" {$code == 1 && [string match "*no positive cursor*" $error]}
lassign [model_run pulse $pulse_params --codes [pulse_codes cut 3 400.0]] code output error
check "record cut before cursor 9 refused" {$code == 1 && [string match "*does not reach cursor 9 *" $error]
    && [figure $output isi_sum] eq "missing"}
lassign [model_run pulse $pulse_params --codes [file join $cases none.txt]] code output error
check "pulse without a codes file refused" {$code == 2 && [string match "*cannot open the codes file*" $error]}
lassign [model_run pulse $pulse_params] code output error
check "pulse without --codes refused" {$code == 2 && [string match "*--codes is required*" $error]}

# comparison with a lane whose held values are 0.9 of the model's
puts "model_test: compare"
lassign [model_run compare [file join $cases model_params_tiny.txt] --codes $codes \
    --held [file join $cases model_held_tiny.txt]] code output
check "model eye 80 mV" {$code == 0 && abs([figure $output eye_model_mv] - 80.0) < 1e-6}
check "lane eye 72 mV" {abs([figure $output eye_lane_mv] - 72.0) < 1e-6}
check "model margin 80 mV" {abs([figure $output margin_model_mv] - 80.0) < 1e-6}
check "lane margin 72 mV" {abs([figure $output margin_lane_mv] - 72.0) < 1e-6}
lassign [model_run compare [file join $cases model_params_tiny.txt] --codes $codes \
    --held [file join $cases model_held_wrong.txt]] code output error
check "held values off the PRBS7 stream refused" {$code == 2 && [string match "*not PRBS7*" $error]}

# training on the synthetic tt set
puts "model_test: train"
lassign [model_run train [file join $cases model_params_tt.txt] --trace [file join $scratch trace.txt]] code output
check "train runs" {$code == 0}
set lock [figure $output lock_symbols]
check "locked within the run" {$lock ne "missing" && $lock < 131072 && [figure $output flag_timeout] == 0}
set flags 0
foreach k {0 1 2 3} {
    incr flags [figure $output flag_out_of_range_$k]
}
check "no sub-ADC flagged" {$flags == 0}
check "checker counts without error" {[figure $output check_errors] == 0 && [figure $output check_bits] > 100000}
check "offset found against the built-in +12 mV" {[figure $output code_offset_0] <= -6}
check "offset found against the built-in -7 mV" {[figure $output code_offset_1] >= 3}
check "residual figures printed" {[figure $output offset_residual_mv] ne "missing"
    && [figure $output threshold_gain_mismatch_pct] ne "missing"}
check "trace written" {[file exists [file join $scratch trace.txt]] && [file size [file join $scratch trace.txt]] > 1000}

# a training that never locks prints no lock time and fails, with its offsets and
# gains fitted at the trims it ended with
lassign [model_run train [file join $cases model_params_tt.txt] --symbols 8192] code output error
check "training cut before lock fails" {$code == 3 && [string match "*never reached LOCK within 8192 symbols*" $error]}
check "no lock_symbols without lock" {[figure $output lock_symbols] eq "missing"}
check "offsets and gains still fitted without lock" {[figure $output offset_residual_mv] ne "missing"
    && [figure $output gain_mismatch_pct] ne "missing"}

# trims watched after the training
lassign [model_run train [file join $cases model_params_tt.txt] --hold 200000] code output
check "hold runs" {$code == 0 && [string match "*hold of 200000 symbols, 0 words outside LOCK*" $output]}
set wander [figure $output trim_wander_codes]
check "trim wander printed within one code" {$wander ne "missing" && $wander >= 0 && $wander <= 1}
lassign [model_run train [file join $cases model_params_tt.txt] --hold 8] code output error
check "hold shorter than a word refused" {$code == 2 && [string match "*--hold*" $error]}

# a sub-ADC beyond the trim range is flagged
lassign [model_run train [file join $cases model_params_tt.txt] --error 2:-45:1] code output
check "sub-ADC 2 at -45 mV flagged" {$code == 0 && [figure $output flag_out_of_range_2] == 1
    && [figure $output flag_out_of_range_0] == 0}
lassign [model_run train [file join $cases model_params_tt.txt] --error 2:-9:1] code output
check "sub-ADC 2 at -9 mV not flagged" {$code == 0 && [figure $output flag_out_of_range_2] == 0}
lassign [model_run train [file join $cases model_params_tt.txt] --error 2:x:1] code output error
check "garbled fault refused" {$code == 2}

# Wrong decisions listed in CHECK, with sub-ADC 1's pair swapped on the tiny set. That sub-ADC
# reads every level mirrored, and once the polarity hunt inverts the stream the other three do,
# so every listed decision is the mirror of the symbol sent.
puts "model_test: wrong decisions listed"
set listed [file join $scratch wrong.txt]
lassign [model_run train [file join $cases model_params_tiny.txt] --symbols 32768 --error 1:0:-1 \
    --errors $listed] code output
check "swapped sub-ADC trains without the checker's sync" {$code == 3}
check "sub-ADC 1 reads level 0 at x = 13" {[string match "*sub-ADC 1, level 0 read x 13: *" $output]}
check "sub-ADC 0 reads level 0 at x = -13" {[string match "*sub-ADC 0, level 0 read x -13: *" $output]}
set rows {}
if {[file exists $listed]} {
    set handle [open $listed]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
}
set by_adc {0 0 1 0 2 0 3 0}
set mirrored 1
foreach row $rows {
    lassign $row symbol word adc sent decided
    dict incr by_adc $adc
    set mirrored [expr {$mirrored && $decided == 3 - $sent && $symbol % 4 == $adc && $symbol / 16 == $word}]
}
check "every listed decision is the mirror of the symbol sent" {[llength $rows] > 1000 && $mirrored}
check "sub-ADC 1 listed least, before the polarity hunt" {[dict get $by_adc 1] > 0
    && 4 * [dict get $by_adc 1] < [dict get $by_adc 0] && 4 * [dict get $by_adc 1] < [dict get $by_adc 3]}
lassign [model_run train [file join $cases model_params_tiny.txt] --symbols 32768 \
    --errors [file join $scratch no_folder wrong.txt]] code output error
check "unwritable error list refused" {$code == 2 && [string match "*cannot write*" $error]}

file delete -force $scratch
finish model_test
