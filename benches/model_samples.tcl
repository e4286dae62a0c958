# Model bench over mismatch samples: the correction's convergence from the untrimmed state of
# other named mismatch seeds than the lane's. Each sample's blocks are run in its own folder,
# and the logic's bit-true copy is trained on them with every noise seed of the model bench.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/model_runs.tcl
        benches/lib/receiver_model.tcl} {
    source [file join $root $part]
}

set settings [bench::setup model_samples]
set work [dict get $settings work]
set seeds $receiver_model::noise_seeds
set startup [file join $work .spiceinit]

set results {}
foreach sample $receiver_model::mismatch_samples {
    # block runs with this sample's mismatch, in a folder of their own
    set folder [file join $work $sample]
    file mkdir $folder
    file copy -force $startup $folder
    set bench::work $folder
    set sample_settings [dict replace $settings work $folder]
    set params [file join $folder model_parameters.txt]
    model_runs::write $sample_settings $sample $params

    puts "model_samples: mismatch seed $sample: training the logic's copy with noise seeds [join $seeds {, }]"
    if {[catch {receiver_model::train_copies $params $seeds 0 2} trained]} {
        bench::fail $trained
    }
    foreach result $trained {
        set seed [dict get $result seed]
        set lock [expr {[dict get $result locked] ? [dict get $result lock_symbols] : "none, never locked"}]
        puts [format "model_samples: mismatch seed %s, noise seed %s: converge_symbols %s (last outside its band: %s), lock_symbols %s, offset_residual_mv %s, gain_mismatch_pct %s" \
            $sample $seed [dict get $result converge_symbols] [dict get $result converge_trim] $lock \
            [dict get $result offset_residual_mv] [dict get $result gain_mismatch_pct]]
        set bands [lmap {name band} [dict get $result steady_bands] {format "%s %d to %d" $name {*}$band}]
        puts "model_samples: mismatch seed $sample, noise seed $seed: steady bands [join $bands {, }]"
        dict set result seed "$sample/$seed"
        lappend results $result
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
    puts "model_samples: [join $unlocked {, }] never locked, so there is no converge_symbols"
} else {
    foreach name {converge_symbols lock_symbols} {
        lassign [receiver_model::worst_of $results $name] value seed
        puts "model_samples: worst $name from mismatch and noise seed $seed"
        puts "$name = $value"
    }
}
foreach name {offset_residual_mv gain_mismatch_pct} {
    lassign [receiver_model::worst_of $results $name] value seed
    puts "model_samples: worst $name from mismatch and noise seed $seed"
    puts "$name = $value"
}
bench::print_cpu_minutes
