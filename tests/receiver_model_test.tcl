# Receiver model wrapper tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib receiver_model.tcl]
set scratch [file join /tmp receiver_model_test.[pid]]
file mkdir $scratch

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# figures and codes of a train run
set codes_text [read [open [file join $root tests cases model_codes_tiny.txt]]]
set figures [receiver_model::figures "rx_model: progress line\n$codes_text"]
check "figures read name = number lines" {[dict get $figures code_c_main] == 256}
check "progress lines are not figures" {![dict exists $figures rx_model:]}
check "a garbled figure fails" {[raises {receiver_model::figures "pd_margin_mv = nan?"} "*not a number*"]}
set codes [receiver_model::codes_of $figures tiny]
check "codes keyed for the lane" {[dict get $codes gain0] == 64 && [dict get $codes offset3] == 0
    && [dict get $codes c_main] == 256 && [dict get $codes phase_ps] == 200.0}
check "a missing code fails" {[raises {receiver_model::codes_of [dict remove $figures code_h] tiny} "*printed no code_h*"]}
check "a fractional code fails" {[raises {receiver_model::codes_of [dict replace $figures code_gain_2 64.5] tiny} "*not a whole number*"]}
check "a missing codes file fails" {[raises {receiver_model::read_codes [file join $scratch none.txt]} "*no codes file*"]}

# cursor time: the sampling time less the pulse start and the phase-to-gate delay
set params [file join $scratch params.txt]
write_file $params "seaglass-rx model parameters 1\npulse_start 4.000000e-10\nclock_delay 3.000000e-11\n"
set time [receiver_model::cursor_time $params [dict create phase_ps 700.0]]
check "cursor time of a known record" {abs($time - 270e-12) < 1e-15}
set later [receiver_model::cursor_time $params [dict create phase_ps 725.0]]
check "a later sampling time gives a later cursor" {abs($later - $time - 25e-12) < 1e-15}
write_file $params "seaglass-rx model parameters 1\npulse_start 4.000000e-10\n"
check "a parameter file without the clock delay fails" {[raises {receiver_model::cursor_time $params [dict create phase_ps 700.0]} "*no clock_delay*"]}

# worst of a figure over the seeds, unequal values in both orders
set low [dict create seed ash gain_mismatch_pct 0.79]
set high [dict create seed birch gain_mismatch_pct 2.64]
check "worst is the larger, high last" {[receiver_model::worst_of [list $low $high] gain_mismatch_pct] eq {2.64 birch}}
check "worst is the larger, high first" {[receiver_model::worst_of [list $high $low] gain_mismatch_pct] eq {2.64 birch}}
check "worst of nothing fails" {[raises {receiver_model::worst_of {} gain_mismatch_pct} "*no gain_mismatch_pct*"]}
check "worst of a missing figure fails" {[raises {receiver_model::worst_of [list $low [dict create seed elm]] gain_mismatch_pct} "*seed elm has no gain_mismatch_pct*"]}

# one seed's training run, locked or not, on a short training whose trace settles at symbol 1024
set receiver_model::training_symbols 2048
foreach seed {ash elm} {
    set text "symbols state peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3 c_pre c_main c_post h\n"
    for {set s 256} {$s <= 2304} {incr s 256} {
        append text "$s 6 1 [expr {$s < 1024 ? -4 : 1}] 0 0 0 64 64 64 64 0 256 0 0\n"
    }
    write_file [file join $scratch trace_$seed.txt] $text
}
set locked "rx_model: progress\n$codes_text\nlock_symbols = 26800\noffset_residual_mv = 0.42\ngain_mismatch_pct = 0.99\n"
set result [receiver_model::copy_result [file join $scratch params.txt] ash $locked]
check "training figures of a seed" {[dict get $result lock_symbols] == 26800 && [dict get $result gain_mismatch_pct] == 0.99
    && [dict get $result seed] eq "ash" && [dict get $result codes c_main] == 256}
check "convergence from the seed's trace" {[dict get $result converge_symbols] == 1024 && [dict get $result converge_trim] eq "offset0"
    && [dict get $result steady_bands offset0] eq {0 2}}
check "the copy writes its trace over the training's symbols" {[lrange [receiver_model::copy_command [file join $scratch params.txt] ash 0] 2 end]
    eq [list [file join $scratch params.txt] --seed ash --symbols 2048 --trace [file join $scratch trace_ash.txt]]}
file delete [file join $scratch trace_ash.txt]
check "a seed without its trace fails" {[raises {receiver_model::copy_result [file join $scratch params.txt] ash $locked} "*no trace*"]}
write_file [file join $scratch trace_ash.txt] [read [set handle [open [file join $scratch trace_elm.txt]]]][close $handle]
check "codes file named by the seed" {[file tail [dict get $result codes_path]] eq "codes_ash.txt"}
check "no trim wander unless watched" {![dict exists $result trim_wander_codes]}
set watched [receiver_model::copy_result [file join $scratch params.txt] ash "${locked}trim_wander_codes = 0.836\n"]
check "trim wander kept" {[dict get $watched trim_wander_codes] == 0.836}
set unlocked "rx_model: progress\n$codes_text\noffset_residual_mv = 0.42\ngain_mismatch_pct = 0.99\n"
set never [receiver_model::copy_result [file join $scratch params.txt] elm $unlocked]
check "a training without lock is marked and has no lock time" {![dict get $never locked] && ![dict exists $never lock_symbols]
    && [dict get $never offset_residual_mv] == 0.42}
check "a locked training is marked" {[dict get $result locked]}

# trainings of the copy side by side: exit 0 locked, exit 3 never locked, anything else fails
set saved_program [info body receiver_model::program]
proc receiver_model::program {} {
    return [file join $::root tests cases stand_in_model.tcl]
}
foreach {seed text} [list ash $locked elm $unlocked] {
    set path [file join $scratch copy_$seed.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set env(COPY_OUTPUT_$seed) $path
}
set env(COPY_STATUS_elm) 3
set copies [receiver_model::train_copies [file join $scratch params.txt] {ash elm} 0 2]
check "a locked and an unlocked training both give results" {[llength $copies] == 2
    && [dict get [lindex $copies 0] locked] && ![dict get [lindex $copies 1] locked]}
set env(COPY_STATUS_elm) 2
check "a training that fails otherwise fails" {[raises {receiver_model::train_copies [file join $scratch params.txt] {ash elm} 0 2} "*seed elm failed*"]}
unset env(COPY_STATUS_elm)
check "two locked trainings" {[llength [receiver_model::train_copies [file join $scratch params.txt] {ash elm} 0 1]] == 2}
proc receiver_model::program {} $saved_program
check "a training without lock still needs its other figures" {[raises {receiver_model::copy_result [file join $scratch params.txt] elm \
    [regsub -line {^offset_residual_mv = .*$} $unlocked ""]} "*printed no offset_residual_mv*"]}
check "a missing figure fails" {[raises {receiver_model::copy_result [file join $scratch params.txt] elm \
    [regsub -line {^gain_mismatch_pct = .*$} $locked ""]} "*printed no gain_mismatch_pct*"]}

# eight distinct named seeds, the lane's first
check "eight distinct noise seeds" {[llength [lsort -unique $receiver_model::noise_seeds]] == 8}
check "the lane's seed trains first" {[lindex $receiver_model::noise_seeds 0] eq $receiver_model::seed}

# training through the RTL trainer, with a stand-in that prints stored output
set cases [file join $root tests cases]
set params [file join $scratch params.txt]
set trace [file join $scratch training.txt]
set receiver_model::trainer [file join $scratch no_such_trainer]
check "a trainer that is not built fails" {[raises {receiver_model::train $params $trace} "*RTL trainer * is not built*"]}
set receiver_model::trainer [file join $cases stand_in_trainer.tcl]
set env(TRAINER_OUTPUT) [file join $cases trainer_output_good.txt]
set trained [receiver_model::train $params $trace]
set arguments [read [set handle [open $trace]]][close $handle]
check "the trainer is given the parameters, the named seed and the trace" {
    [lindex $arguments 0] eq $params && [lrange $arguments 1 end] eq [list --seed alder --trace $trace]}
check "codes and figures of a good training" {[dict get $trained codes offset0] == -9
    && [dict get $trained codes gain1] == 57 && [dict get $trained codes h] == -8
    && [dict get $trained lock_symbols] == 24752 && [dict get $trained gain_mismatch_pct] == 1.088
    && [dict get $trained words_compared] == 8206 && [dict get $trained words_differing] == 0}
check "the codes file is the trainer's output" {
    [dict get [receiver_model::read_codes [dict get $trained codes_path]] offset0] == -9}
set env(TRAINER_OUTPUT) [file join $cases trainer_output_differing.txt]
check "differing words fail even with a clean exit" {[raises {receiver_model::train $params $trace} "*2 RTL words differ*"]}
set env(TRAINER_OUTPUT) [file join $cases trainer_output_no_lock.txt]
check "a training without lock fails" {[raises {receiver_model::train $params $trace} "*printed no lock_symbols*"]}
set env(TRAINER_OUTPUT) [file join $cases trainer_output_no_compare.txt]
check "a training without the word count fails" {[raises {receiver_model::train $params $trace} "*printed no words_compared*"]}
set env(TRAINER_OUTPUT) [file join $cases trainer_output_good.txt]
set env(TRAINER_STATUS) 1
check "a trainer's non-zero exit fails" {[raises {receiver_model::train $params $trace} "*stand_in_trainer.tcl failed*"]}
unset env(TRAINER_STATUS)

file delete -force $scratch
finish "receiver model"
