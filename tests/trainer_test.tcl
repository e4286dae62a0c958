# RTL trainer tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trainer_test.[pid]]
file mkdir $scratch

# build the trainer with the project's own make target, and the model beside it
puts "trainer_test: building the trainer in $scratch"
set status [catch {exec make -s -C $root BUILD=$scratch trainer 2>@1} output]
set trainer [file join $scratch verilator rx_trainer]
check "the trainer builds" {$status == 0 && [file executable $trainer]}
if {$status} {
    puts $output
    finish trainer_test
}
puts "trainer_test: building the model"
set model [file join $scratch rx_model]
set status [catch {exec g++ -std=c++17 -O1 -o $model [file join $root model rx_model.cpp] \
    {*}[lmap name {params analog logic measure} {file join $root model $name.cpp}] 2>@1} output]
check "the model builds" {$status == 0}
if {$status} {
    puts $output
    finish trainer_test
}

# run a program: exit status, stdout and stderr
proc run {args} {
    global scratch
    set status [catch {exec {*}$args 2> [file join $scratch stderr.txt]} output options]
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

# train on the tt parameters for 32768 symbols
puts "trainer_test: training on the tt parameters"
set params [file join $cases model_params_tt.txt]
lassign [run $trainer $params --symbols 32768 --seed alder] code output error
check "a short training exits cleanly" {$code == 0 && $error eq ""}
set codes [file join $scratch codes.txt]
set handle [open $codes w]
puts $handle $output
close $handle
check "it locks within the run" {[figure $output lock_symbols] > 8192 && [figure $output lock_symbols] <= 32768}
check "every word compared, none differing" {[figure $output words_compared] >= 2048
    && [figure $output words_compared] < 2048 + 64 && [figure $output words_differing] == 0}
set in_range [expr {[figure $output code_peak] >= 0 && [figure $output code_peak] <= 3}]
foreach k {0 1 2 3} {
    set offset [figure $output code_offset_$k]
    set gain [figure $output code_gain_$k]
    if {$offset eq "missing" || $gain eq "missing" || $offset < -32 || $offset > 31 || $gain < 0 || $gain > 127} {
        set in_range 0
    }
}
check "peaking and trim codes in range" {$in_range}
check "taps in range, the main tap near its acquired 236" {abs([figure $output code_c_main] - 236) <= 8
    && abs([figure $output code_c_pre]) <= 255 && abs([figure $output code_c_post]) <= 255
    && abs([figure $output code_h]) <= 2047}
check "offset and gain corrected within 4 mV and 2 %" {[figure $output offset_residual_mv] < 4
    && [figure $output gain_mismatch_pct] < 2}
check "no flag raised" {[figure $output flag_timeout] == 0 && [figure $output flag_occupancy] == 0
    && [figure $output flag_out_of_range_2] == 0}
check "the model's phase for peaking code 3" {[figure $output code_phase_ps] == 720.0}
check "the checker in sync with the polarity as wired" {[figure $output prbs_sync] == 1
    && [figure $output polarity_inverted] == 0 && [figure $output flag_sync_timeout] == 0}

# the model reads the trainer's output as a codes file
lassign [run $model margin $params --codes $codes --offset 0 --adc 0] code margin error
check "rx_model margin reads the trainer's codes" {$code == 0 && [figure $margin margin_mv] ne "missing"}

# the trace has a row every 16 words
set handle [open [file join $scratch trace.txt] w]
close $handle
lassign [run $trainer $params --symbols 4096 --seed alder --trace [file join $scratch trace.txt]] code output error
set rows [split [string trim [read [set handle [open [file join $scratch trace.txt]]]][close $handle]] \n]
check "a trace row every 256 symbols" {[llength $rows] == 17 && [lindex $rows 1 0] == 256 && [lindex $rows end 0] == 4096}

# run on into the trims' slow gear, which starts 64 windows (16,384 symbols) after lock
puts "trainer_test: running on into the slow gear"
set trace [file join $scratch trace_slow.txt]
lassign [run $trainer $params --symbols 524288 --seed alder --trace $trace] code output error
check "a long run exits cleanly" {$code == 0 && $error eq ""}
check "every word equal to the copy's in the slow gear" {[figure $output words_compared] >= 32768
    && [figure $output words_differing] == 0}
set rows [lrange [split [string trim [read [set handle [open $trace]]][close $handle]] \n] 1 end]
set slow_from [expr {[figure $output lock_symbols] + 16384 + 4096}]
set wander 0
foreach column {3 4 5 6 7 8 9 10} {
    set values {}
    foreach row $rows {
        if {[lindex $row 0] >= $slow_from} {
            lappend values [lindex $row $column]
        }
    }
    set mean [expr {[tcl::mathop::+ 0 {*}$values] / double(max(1, [llength $values]))}]
    foreach value $values {
        set wander [expr {max($wander, abs($value - $mean))}]
    }
}
puts "trainer_test: trims within [format %.3f $wander] codes of their own means over [llength $values] trace rows"
check "every trim within one code of its own mean in the slow gear" {[llength $values] > 1000 && $wander <= 1}

# a training that never locks prints no lock time and fails
lassign [run $trainer $params --symbols 1600 --seed alder] code output error
check "a run too short to lock fails with a message" {$code == 1 && [string match "*no lock within 1600 symbols*" $error]}
check "and prints no lock_symbols" {[figure $output lock_symbols] eq "missing"
    && [figure $output words_differing] == 0}

# the model's copy finds a swapped pair, and fails on a pair swapped on one sub-ADC alone
puts "trainer_test: swapped input pairs on the model's copy"
set swap_all [concat {*}[lmap k {0 1 2 3} {list --error $k:0:-1}]]
lassign [run $model train $params --symbols 65536 --seed alder {*}$swap_all] code output error
check "all four pairs swapped: the polarity inverted and the checker in sync" {$code == 0
    && [figure $output polarity_inverted] == 1 && [figure $output prbs_sync] == 1
    && [figure $output flag_sync_timeout] == 0 && [figure $output lock_symbols] ne "missing"}
lassign [run $model train $params --symbols 65536 --seed alder --error 2:0:-1] code output error
check "one pair swapped: exit 3 with the sync flag and no lock_symbols" {$code == 3
    && [figure $output flag_sync_timeout] == 1 && [figure $output prbs_sync] == 0
    && [figure $output lock_symbols] eq "missing"
    && [string match "*never synchronised its PRBS checker in either polarity*" $error]}

# missing and garbled inputs
lassign [run $trainer [file join $scratch none.txt]] code output error
check "a missing parameter file fails" {$code == 2 && [string match "*cannot open the parameter file*" $error]}
lassign [run $trainer [file join $cases model_bad_short.txt]] code output error
check "a short parameter file fails" {$code == 2 && [string match "*record * missing*" $error]}
lassign [run $trainer $params --symbols 3e4x] code output error
check "a garbled symbol count fails" {$code == 2 && [string match "*not a whole number*" $error]}
lassign [run $trainer $params --colour blue] code output error
check "an unknown option fails" {$code == 2 && [string match "*unknown option*" $error]}

file delete -force $scratch
finish trainer_test
