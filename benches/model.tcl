# Model bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/model_runs.tcl
        benches/lib/receiver_model.tcl} {
    source [file join $root $part]
}

set settings [bench::setup model]
set work [dict get $settings work]

# block runs at the corner with the lane's seed
set params [file join $work model_parameters.txt]
model_runs::write $settings $receiver_model::seed $params

# train the logic's bit-true copy over the noise seeds, two at a time
set seeds $receiver_model::noise_seeds
set hold $receiver_model::hold_symbols
puts "model: training the logic's copy with noise seeds [join $seeds {, }]"
if {[catch {receiver_model::train_copies $params $seeds $hold 2} results]} {
    bench::fail $results
}
foreach result $results {
    set seed [dict get $result seed]
    set lock [expr {[dict get $result locked] ? [dict get $result lock_symbols] : "none, never locked"}]
    puts [format "model: seed %s: converge_symbols %s (last outside its band: %s), lock_symbols %s, offset_residual_mv %s, gain_mismatch_pct %s, peaking code %s" \
        $seed [dict get $result converge_symbols] [dict get $result converge_trim] $lock \
        [dict get $result offset_residual_mv] [dict get $result gain_mismatch_pct] [dict get $result codes peak]]
    set bands [lmap {name band} [dict get $result steady_bands] {format "%s %d to %d" $name {*}$band}]
    puts "model: seed $seed: steady bands over the second half of the training, one code wider: [join $bands {, }]"

    # state the checker's count, which no row holds
    set handle [open [dict get $result codes_path]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^check_errors = (\d+)$} $text -> errors] || ![regexp -line {^check_bits = (\d+)$} $text -> bits]} {
        bench::fail "the training with noise seed $seed printed no checker counts"
    }
    puts [format "model: seed %s: PRBS checker counted %d errors in %d bits with c_main %d" \
        $seed $errors $bits [dict get $result codes c_main]]
}

# Worst of each training figure over the seeds. The convergence is the last time that any trim
# lies outside its steady band, read from each seed's trace, with the lock time beside it. A
# seed that never locked leaves both out, so the row fails, and the other figures still show
# the correction.
set unlocked {}
foreach result $results {
    if {![dict get $result locked]} {
        lappend unlocked [dict get $result seed]
    }
}
foreach name [list converge_symbols {*}$receiver_model::training_figures] {
    if {$name in {converge_symbols lock_symbols} && [llength $unlocked] > 0} {
        puts "model: noise seeds [join $unlocked {, }] never locked, so there is no $name"
        continue
    }
    lassign [receiver_model::worst_of $results $name] value seed
    puts "model: worst $name from seed $seed"
    puts "$name = $value"
}

# trims run on after the first seed's training, where it locked
set first [lindex $results 0]
if {![dict get $first locked]} {
    puts "model: the training with noise seed [dict get $first seed] never locked, so its trims were not watched"
} elseif {![dict exists $first trim_wander_codes]} {
    bench::fail "the training with noise seed [dict get $first seed] printed no trim_wander_codes"
} else {
    puts "model: trims watched for $hold symbols after the training with noise seed [dict get $first seed]"
    puts "trim_wander_codes = [dict get $first trim_wander_codes]"
}

# budget over every seed's codes, with the noise factor that closes the worst eye
set codes_paths [lmap result $results {dict get $result codes_path}]
if {[catch {receiver_model::budget $params $codes_paths} budget]} {
    bench::fail $budget
}
puts "pd_margin_mv = [dict get $budget pd_margin_mv]"
puts "pd_margin_close_q = [dict get $budget pd_margin_close_q]"

# terms of the worst eye as extra figures
dict for {name value} $budget {
    if {[string match pd_* $name] && $name ni {pd_margin_mv pd_margin_close_q}} {
        puts "$name = $value"
    }
}

# pulse figures at each seed's trained peaking code and sampling time
set pulses {}
foreach result $results {
    if {[catch {receiver_model::pulse $params [dict get $result codes_path]} figures]} {
        bench::fail $figures
    }
    dict set figures seed [dict get $result seed]
    lappend pulses $figures
    puts [format "model: seed %s: peaking code %s at %s ps, cursor %s mV, isi_sum %s, peak %s mV" \
        [dict get $result seed] [dict get $result codes peak] [dict get $result codes phase_ps] \
        [dict get $figures cursor_mv] [dict get $figures isi_sum] [dict get $figures peak_mv]]
}
foreach name {isi_sum peak_mv} {
    lassign [receiver_model::worst_of $pulses $name] value seed
    puts "model: worst $name from seed $seed"
    puts "$name = $value"
}
bench::print_cpu_minutes
