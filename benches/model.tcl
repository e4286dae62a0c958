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

# train the logic's bit-true copy from the untrimmed state
set trained [receiver_model::train $params [file join $work training.txt]]
foreach name {converge_symbols offset_residual_mv gain_mismatch_pct} {
    puts "$name = [dict get $trained $name]"
}

# peak-distortion budget at the codes found
set budget [receiver_model::budget $params [dict get $trained codes_path]]
puts "pd_margin_mv = [dict get $budget pd_margin_mv]"
