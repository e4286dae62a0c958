# Front-end pulse bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/front_end_pulse.tcl
        benches/lib/mismatch.tcl benches/lib/model_runs.tcl benches/lib/receiver_model.tcl
        channel/stimulus.tcl channel/corners.tcl} {
    source [file join $root $part]
}

set settings [bench::setup pulse]
set work [dict get $settings work]

# The pulse responses are those of the shared block runs, with the lane's seed, so the code
# and phase judged here are the ones that the model and the lane see.
set params [file join $work model_parameters.txt]
model_runs::write $settings $receiver_model::seed $params

# write each peaking code's record back out as a table
if {[catch {pulse::records_to_tables $params $work} clock_delay]} {
    bench::fail $clock_delay
}
set result [pulse::measure_all $work $clock_delay]

# every code, then the one the lane would use
foreach code {0 1 2 3} {
    set figures [dict get $result code$code]
    puts [format "isi_sum_code%d = %.4f" $code [expr {[dict get $figures isi] / [dict get $figures cursor]}]]
}
set best [dict get $result code[dict get $result code]]
puts "peaking_code = [dict get $result code]"
puts [format "cursor_mv = %.2f" [expr {[dict get $best cursor] * 1e3}]]
puts [format "isi_sum = %.4f" [expr {[dict get $best isi] / [dict get $best cursor]}]]
puts [format "peak_mv = %.2f" [expr {[dict get $best peak] * 1e3}]]
puts [format "clock_delay_ps = %.2f" [expr {[dict get $result ck_delay] * 1e12}]]
