# Model bench over mismatch samples: the correction from the untrimmed state of other named
# mismatch seeds than the lane's. Each sample's blocks are run in its own folder, and the logic's
# bit-true copy is trained on them with every noise seed of the model bench. The bench's name,
# the first argument (model_samples when there is none), picks its samples: model_samples
# those of the convergence row, gain_samples those of the gain mismatch row.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/model_runs.tcl
        benches/lib/receiver_model.tcl} {
    source [file join $root $part]
}

# samples whose block runs go side by side, each in a process of its own
set side_by_side 3

# One sample's block runs, as a process of this script whose run folder is the sample's
if {[lindex $argv 0] eq "blocks"} {
    lassign $argv - bench_name sample
    set settings [bench::setup $bench_name]
    model_runs::write $settings $sample [file join [dict get $settings work] model_parameters.txt]
    exit 0
}

set sample_sets [dict create model_samples $receiver_model::mismatch_samples \
    gain_samples $receiver_model::gain_samples]
set bench_name [expr {[llength $argv] > 0 ? [lindex $argv 0] : "model_samples"}]
set settings [bench::setup $bench_name]
if {[llength $argv] > 1 || ![dict exists $sample_sets $bench_name]} {
    bench::fail "arguments '$argv' are not one of the bench names [join [dict keys $sample_sets] {, }]"
}
set work [dict get $settings work]

# Start one sample's block runs with a run folder of its own, where its setup writes its own
# ngspice start-up
proc start_blocks {sample} {
    global work
    set folder [file join $work $sample]
    file mkdir $folder
    set command [list [info nameofexecutable] [file join $::root benches model_samples.tcl] blocks \
        $::bench_name $sample]
    set bench_folder $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set started [catch {open |[concat $command [list 2>@1]] r} pipe]
    set ::env(SIGNOFF_DIR) $bench_folder
    if {$started} {
        bench::fail "block runs of mismatch seed $sample did not start: $pipe"
    }
    return $pipe
}

# Wait for one sample's block runs, passing their progress on
proc finish_blocks {sample pipe} {
    foreach line [split [string trimright [read $pipe] \n] \n] {
        puts "$::bench_name: $sample: $line"
    }
    if {[catch {close $pipe} message]} {
        bench::fail "block runs of mismatch seed $sample failed: $message"
    }
}

# Train the copy on one sample with every noise seed and print each seed's figures
proc train_sample {sample} {
    global work
    set seeds $receiver_model::noise_seeds
    set params [file join $work $sample model_parameters.txt]
    puts "$::bench_name: mismatch seed $sample: training the logic's copy with noise seeds [join $seeds {, }]"
    if {[catch {receiver_model::train_copies $params $seeds 0 2} trained]} {
        bench::fail $trained
    }
    set results {}
    foreach result $trained {
        set seed [dict get $result seed]
        set lock [expr {[dict get $result locked] ? [dict get $result lock_symbols] : "none, never locked"}]
        puts [format "%s: mismatch seed %s, noise seed %s: converge_symbols %s (last outside its band: %s), lock_symbols %s, offset_residual_mv %s, gain_mismatch_pct %s" \
            $::bench_name $sample $seed [dict get $result converge_symbols] [dict get $result converge_trim] $lock \
            [dict get $result offset_residual_mv] [dict get $result gain_mismatch_pct]]
        set bands [lmap {name band} [dict get $result steady_bands] {format "%s %d to %d" $name {*}$band}]
        puts "$::bench_name: mismatch seed $sample, noise seed $seed: steady bands [join $bands {, }]"
        dict set result seed "$sample/$seed"
        lappend results $result
    }
    return $results
}

# block runs a few samples at a time, each group trained once its runs are done
set samples [dict get $sample_sets $bench_name]
set results {}
for {set first 0} {$first < [llength $samples]} {incr first $side_by_side} {
    set group [lrange $samples $first [expr {$first + $side_by_side - 1}]]
    puts "$bench_name: block runs of mismatch seeds [join $group {, }]"
    set running {}
    foreach sample $group {
        lappend running $sample [start_blocks $sample]
    }
    foreach {sample pipe} $running {
        finish_blocks $sample $pipe
    }
    foreach sample $group {
        lappend results {*}[train_sample $sample]
    }
}

# Worst over every sample and noise seed. A training that never locked leaves no convergence,
# so the row has no figure and fails.
set unlocked {}
foreach result $results {
    if {![dict get $result locked]} {
        lappend unlocked [dict get $result seed]
    }
}
if {[llength $unlocked] > 0} {
    puts "$bench_name: [join $unlocked {, }] never locked, so there is no converge_symbols"
} else {
    foreach name {converge_symbols lock_symbols} {
        lassign [receiver_model::worst_of $results $name] value seed
        puts "$bench_name: worst $name from mismatch and noise seed $seed"
        puts "$name = $value"
    }
}
foreach name {offset_residual_mv gain_mismatch_pct} {
    lassign [receiver_model::worst_of $results $name] value seed
    puts "$bench_name: worst $name from mismatch and noise seed $seed"
    puts "$name = $value"
}
bench::print_cpu_minutes
