# Lane measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib lane_measure.tcl]



proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lane_measure_test.[pid]]
file mkdir $scratch

# thermometer codes and slicers
set ones [lrepeat 15 0.7]
set zeros [lrepeat 15 0.0]
check "code of all ones is 15" {[lane::thermometer_code $ones 0.35] == 15}
check "code of all zeros is 0" {[lane::thermometer_code $zeros 0.35] == 0}
set bubble [list 0.7 0.7 0.7 0.0 0.7 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0]
check "bubble counts its ones" {[lane::thermometer_code $bubble 0.35] == 4}
check "short code refused" {[raises {lane::thermometer_code {0.7 0.7} 0.35} "*15 comparator*"]}
check "slicer edges" {[lane::decide 3] == 0 && [lane::decide 4] == 1 && [lane::decide 7] == 1
    && [lane::decide 8] == 2 && [lane::decide 11] == 2 && [lane::decide 12] == 3 && [lane::decide 15] == 3}
check "code 16 refused" {[raises {lane::decide 16} "*out of range*"]}

# Gray bit errors: neighbours differ by one bit, 0 and 2 by two
check "no error" {[lane::bit_errors {0 1 2 3} {0 1 2 3}] == 0}
check "neighbour costs one bit" {[lane::bit_errors {1} {2}] == 1}
check "0 against 3 costs one bit" {[lane::bit_errors {0} {3}] == 1}
check "0 against 2 costs two bits" {[lane::bit_errors {0} {2}] == 2}
check "2 against 0 costs two bits" {[lane::bit_errors {2} {0}] == 2}
check "unequal lengths refused" {[raises {lane::bit_errors {0 1} {0}} "*sent symbols*"]}

# latency: decisions lag the stream by 5 symbols
set stream {}
for {set i 0} {$i < 60} {incr i} {
    lappend stream [expr {($i * 7 + $i / 3) % 4}]
}
set decided {}
for {set n 10} {$n < 50} {incr n} {
    lappend decided [list $n [lindex $stream [expr {$n - 5}]]]
}
check "latency found" {[lane::align $stream $decided 12] eq {5 0}}
set wrong [lreplace $decided 3 3 [list [lindex $decided 3 0] [expr {([lindex $decided 3 1] + 2) % 4}]]]
check "one wrong symbol counted" {[lindex [lane::align $stream $wrong 12] 1] == 2}
check "decision beyond the stream refused" {[raises {lane::align $stream [list {100 0}] 1} "*no latency*"]}

# eye openings, same samples in both orders
set samples {{0 -0.125} {0 -0.120} {1 -0.050} {1 -0.040} {2 0.040} {2 0.052} {3 0.120} {3 0.125}}
set openings [lane::eye_openings $samples]
check "eye openings" {abs([lindex $openings 0] - 0.070) < 1e-9 && abs([lindex $openings 1] - 0.080) < 1e-9
    && abs([lindex $openings 2] - 0.068) < 1e-9}
check "eye openings in reverse order" {[lane::eye_openings [lreverse $samples]] eq $openings}
check "smallest eye, both orders" {[lane::smallest {0.08 0.068}] == 0.068 && [lane::smallest {0.068 0.08}] == 0.068}
check "missing level refused" {[raises {lane::eye_openings {{0 0.1} {1 0.2} {3 0.3}}} "*no sample*"]}
check "bad symbol refused" {[raises {lane::eye_openings {{5 0.1}}} "*symbol*"]}
check "closed eye is negative" {[lindex [lane::eye_openings {{0 0.01} {1 0.0} {2 0.1} {3 0.2}}] 0] < 0}

# tables: interpolation, edges, peak to peak
set table_path [file join $scratch table.txt]
write_file $table_path "time v(a) v(b)\n0 0 1\n1e-12 0.7 0.5\n2e-12 0.7 0.0\n3e-12 0.0 -1\n4e-12 0.7 0.2\n"
set table [lane::read_table $table_path {v(a) v(b)}]
check "value between rows" {abs([lane::value_at $table v(a) 0.5e-12] - 0.35) < 1e-12}
check "value on a row" {[lane::value_at $table v(b) 3e-12] == -1}
check "time outside refused" {[raises {lane::value_at $table v(a) 5e-12} "*outside*"]}
set edges [lane::rising_edges $table v(a) 0.35]
check "rising edges only" {[llength $edges] == 2 && abs([lindex $edges 0] - 0.5e-12) < 1e-18
    && abs([lindex $edges 1] - 3.5e-12) < 1e-18}
check "peak to peak" {abs([lane::peak_to_peak $table v(b) 0 4e-12] - 2.0) < 1e-12}
check "peak to peak in a window" {abs([lane::peak_to_peak $table v(b) 0.5e-12 2.5e-12] - 0.5) < 1e-12}

# broken inputs fail
check "missing table" {[raises {lane::read_table [file join $scratch none.txt] {}} "*no waveform table*"]}
write_file [file join $scratch short.txt] "time v(a)\n0 0\n1e-12\n2e-12 0.7\n"
check "short row" {[raises {lane::read_table [file join $scratch short.txt] {v(a)}} "*fields*"]}
write_file [file join $scratch garbled.txt] "time v(a)\n0 0\n1e-12 nan\n2e-12 0.7\n"
check "garbled value" {[raises {lane::read_table [file join $scratch garbled.txt] {v(a)}} "*holds*"]}
check "missing column" {[raises {lane::read_table $table_path {v(c)}} "*column v(c) missing*"]}
write_file [file join $scratch empty.txt] ""
check "empty table" {[raises {lane::read_table [file join $scratch empty.txt] {}} "*no data*"]}

# ngspice logs
write_file [file join $scratch good.log] "ip_energy = 1.5e-12\nlane-run-complete\n"
write_file [file join $scratch aborted.log] "doAnalyses: TRAN:  Timestep too small\nlane-run-complete\n"
write_file [file join $scratch unfinished.log] "ip_energy = 1.5e-12\n"
check "good log" {[lane::logged_value [lane::check_log [file join $scratch good.log]] ip_energy] == 1.5e-12}
check "aborted log" {[raises {lane::check_log [file join $scratch aborted.log]} "*failed*"]}
check "unfinished log" {[raises {lane::check_log [file join $scratch unfinished.log]} "*did not finish*"]}
check "missing value" {[raises {lane::logged_value "x = 1" ip_energy} "*no value*"]}
check "missing log" {[raises {lane::check_log [file join $scratch none.log]} "*no ngspice log*"]}


# comparator thresholds from a ramp: two comparators at -10 and +30 mV
set ramp {}
for {set mv -40} {$mv <= 40} {incr mv 4} {
    lappend ramp [list [expr {$mv * 1e-3}] [list [expr {$mv > -10}] [expr {$mv > 30}]]]
}
set found [lane::thresholds $ramp 2]
check "thresholds from a ramp" {abs([lindex $found 0] + 0.010) < 2.1e-3 && abs([lindex $found 1] - 0.030) < 2.1e-3}
check "thresholds in either order" {[lane::thresholds [lreverse $ramp] 2] eq $found}
check "stuck comparator refused" {[raises {lane::thresholds {{0.0 {0 0}} {0.1 {1 0}}} 2} "*comparator 2 never changed*"]}
check "short output list refused" {[raises {lane::thresholds {{0.0 {0}}} 2} "*outputs*"]}

# straight line: thresholds of 20 mV a step and 5 mV of offset
set xs {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7}
set ys [lmap x $xs {expr {0.005 + 0.020 * $x}}]
lassign [lane::line_fit $xs $ys] slope intercept worst
check "line slope" {abs($slope - 0.020) < 1e-12}
check "line intercept" {abs($intercept - 0.005) < 1e-12}
check "line residual" {$worst < 1e-12}
set bent [lreplace $ys 14 14 [expr {[lindex $ys 14] + 0.004}]]
check "bent line shows its residual" {[lindex [lane::line_fit $xs $bent] 2] > 0.003}
check "negative slope kept" {[lindex [lane::line_fit $xs [lreverse $ys]] 0] < 0}
check "one point refused" {[raises {lane::line_fit {1} {2}} "*two or more*"]}

# ISI fit: a stream with known taps, a pre-cursor and a tap at 3 UI among them
set fit_stream {}
for {set i 0} {$i < 220} {incr i} {
    lappend fit_stream [expr {($i * 7 + $i / 3 + ($i * $i) / 5) % 4}]
}
set known {-1 0.006 0 0.120 1 0.015 2 -0.004 3 0.0056 4 0.0}
proc synthetic {stream known constant} {
    set samples {}
    for {set i 10} {$i < [llength $stream] - 5} {incr i} {
        set value $constant
        foreach {tap weight} $known {
            set value [expr {$value + $weight * [lane::symbol_level [lindex $stream [expr {$i - $tap}]]]}]
        }
        lappend samples [list $i $value]
    }
    return $samples
}
set fit_samples [synthetic $fit_stream $known 0.002]
set fit [lane::isi_fit $fit_stream $fit_samples -1 4]
set exact 1
foreach {tap weight} $known {
    if {abs([dict get $fit taps $tap] - $weight) > 1e-9} {
        set exact 0
    }
}
check "fitted taps equal the known ones" {$exact}
check "tap at 3 UI found" {abs([dict get $fit taps 3] - 0.0056) < 1e-9}
check "pre-cursor keeps its sign" {[dict get $fit taps -1] > 0.005}
check "constant found" {abs([dict get $fit constant] - 0.002) < 1e-9}
check "no residual on an exact stream" {[dict get $fit residual] < 1e-9}
check "levels run from -1 to +1" {[lane::symbol_level 0] == -1.0 && [lane::symbol_level 3] == 1.0
    && abs([lane::symbol_level 1] + 1.0 / 3) < 1e-12}
set doubled [lane::isi_fit $fit_stream [synthetic $fit_stream {-1 0.006 0 0.240 1 0.015 2 -0.004 3 0.0056 4 0.0} 0.002] -1 4]
check "a doubled main tap is found doubled" {abs([dict get $doubled taps 0] / [dict get $fit taps 0] - 2.0) < 1e-9}
set turned [lane::isi_fit $fit_stream [synthetic $fit_stream {-1 0.006 0 0.120 1 0.015 2 -0.004 3 -0.0056 4 0.0} 0.002] -1 4]
check "a tap at 3 UI of the other sign is found so" {abs([dict get $turned taps 3] + 0.0056) < 1e-9}
set early [lane::isi_fit $fit_stream [synthetic $fit_stream {1 0.006 0 0.120 -1 0.015} 0.0] -1 4]
check "pre- and post-cursor are not swapped" {abs([dict get $early taps -1] - 0.015) < 1e-9
    && abs([dict get $early taps 1] - 0.006) < 1e-9}

# the residual is the rms of what the taps leave
set noisy {}
set sign 1
foreach pair $fit_samples {
    lappend noisy [list [lindex $pair 0] [expr {[lindex $pair 1] + $sign * 0.001}]]
    set sign [expr {-$sign}]
}
check "rms residual of an alternating 1 mV" {abs([dict get [lane::isi_fit $fit_stream $noisy -1 4] residual] - 0.001) < 1e-4}

check "too few samples fail" {[raises {lane::isi_fit $fit_stream [lrange $fit_samples 0 19] -1 4} "*too few*"]}
check "a garbled sample fails" {[raises {lane::isi_fit $fit_stream [lreplace $fit_samples 5 5 {15 abc}] -1 4} "*garbled*"]}
check "a short sample fails" {[raises {lane::isi_fit $fit_stream [lreplace $fit_samples 5 5 {15}] -1 4} "*garbled*"]}
check "a symbol off the stream fails" {[raises {lane::isi_fit $fit_stream [lreplace $fit_samples 0 0 {2 0.1}] -1 4} "*outside the stream*"]}
check "a bad symbol fails" {[raises {lane::isi_fit [lreplace $fit_stream 50 50 7] $fit_samples -1 4} "*not a PAM4 symbol*"]}
check "a constant stream is singular" {[raises {lane::isi_fit [lrepeat 220 2] $fit_samples -1 4} "*singular*"]}

# agreement of the model with the lane, per cent of the lane's figure
set compared {eye_model_mv 60.0 margin_model_mv 30.0 margin_lane_mv 20.0}
set agreement [lane::model_errors $compared 40.0]
check "eye error against the lane's eye" {abs([dict get $agreement eye_error_pct] - 50.0) < 1e-9}
check "margin error against the lane's margin" {abs([dict get $agreement margin_error_pct] - 50.0) < 1e-9}
set swapped [lane::model_errors {eye_model_mv 40.0 margin_model_mv 20.0 margin_lane_mv 30.0} 60.0]
check "model and lane swapped give another figure" {abs([dict get $swapped eye_error_pct] - 33.333333) < 1e-4
    && abs([dict get $swapped margin_error_pct] - 33.333333) < 1e-4}
check "a model eye half the lane's is 50 per cent" {abs([dict get [lane::model_errors {eye_model_mv 20.0 margin_model_mv 10.0 margin_lane_mv 10.0} 40.0] eye_error_pct] - 50.0) < 1e-9}
check "equal figures agree" {[dict get [lane::model_errors {eye_model_mv 40.0 margin_model_mv 10.0 margin_lane_mv 10.0} 40.0] margin_error_pct] == 0.0}
check "a missing model figure fails" {[raises {lane::model_errors {eye_model_mv 60.0 margin_lane_mv 20.0} 40.0} "*no margin_model_mv*"]}
check "a garbled model figure fails" {[raises {lane::model_errors {eye_model_mv 60.0 margin_model_mv x margin_lane_mv 20.0} 40.0} "*no margin_model_mv*"]}
check "a missing lane eye fails" {[raises {lane::model_errors $compared {}} "*not a number*"]}
check "a zero lane margin fails" {[raises {lane::model_errors {eye_model_mv 60.0 margin_model_mv 30.0 margin_lane_mv 0.0} 40.0} "*zero*"]}

# ripple band
check "ripple inside the band" {[lane::check_ripple 0.0298 27e-3 33e-3] == 0.0298}
check "ripple under the band fails" {[raises {lane::check_ripple 0.0220 27e-3 33e-3} "*22.00 mVpp is outside 27 to 33*"]}
check "ripple over the band fails" {[raises {lane::check_ripple 0.0340 27e-3 33e-3} "*outside*"]}
check "garbled ripple fails" {[raises {lane::check_ripple {} 27e-3 33e-3} "*not a number*"]}

file delete -force $scratch
finish "lane measure"
