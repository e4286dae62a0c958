# Lane bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/front_end_pulse.tcl
        benches/lib/mismatch.tcl benches/lib/model_runs.tcl benches/lib/receiver_model.tcl
        benches/lib/trim_decoder.tcl benches/lib/lane_cosim.tcl channel/stimulus.tcl channel/corners.tcl
        benches/lib/ami_view.tcl} {
    source [file join $root $part]
}

# timing of the stream and the run, seconds
set ui 125e-12
set startup 1.5e-9
set words_judged 8
set sync_symbols 12
set record_step 5e-12

# The late copy takes the symbol after the last judged one 650 ps after its sample.
set tail 700e-12

# options: another lane netlist and stored codes, for the bench's own tests
# SEAGLASS_RX_IBIS names another IBIS file for the AMI comparison, such as a stand-in pin.
# SEAGLASS_RX_CHANNEL_LOSS gives the lane's channel and the AMI's another loss, for the study of
# a second channel. The block runs and the training keep the channel's own loss.
set options [dict create \
    -lane [file join $root spice rx_lane.spice] \
    -codes auto \
    -phase {} \
    -seed 1 \
    -ibis [expr {[info exists env(SEAGLASS_RX_IBIS)] ? $env(SEAGLASS_RX_IBIS) : [file join $root ibis seaglass_rx.ibs]}] \
    -loss [expr {[info exists env(SEAGLASS_RX_CHANNEL_LOSS)] ? $env(SEAGLASS_RX_CHANNEL_LOSS) : {}}]]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "lane: unknown option $name"
        exit 2
    }
    dict set options $name $value
}

set settings [bench::setup lane]
set work [dict get $settings work]
set corner [dict get $settings corner]
set vdd [dict get $settings vdd]
if {![file readable [dict get $options -lane]]} {
    bench::fail "missing netlist [dict get $options -lane]"
}
if {![dict exists $corners::aggressor_multiplier $corner]} {
    bench::fail "no aggressor multiplier for corner $corner"
}
set pad_capacitance [corners::pad_capacitance]
set loss [dict get $options -loss]
if {$loss ne {} && (![string is double -strict $loss] || $loss <= 0)} {
    bench::fail "channel loss '$loss' is not a positive number"
}

# block runs, the model and the logic trained on it, unless codes are given
if {[dict get $options -codes] eq "auto"} {
    set params [file join $work model_parameters.txt]
    model_runs::write $settings $receiver_model::seed $params
    set trained [receiver_model::train $params [file join $work training.txt]]
    set codes [dict get $trained codes]
    set codes_path [dict get $trained codes_path]
    set cursor_time [receiver_model::cursor_time $params $codes]
    puts "lane: trained on the model, locked after [dict get $trained lock_symbols] symbols"
} else {
    set params {}
    set codes [receiver_model::read_codes [dict get $options -codes]]
    if {![string is double -strict [dict get $options -phase]]} {
        bench::fail "stored codes need the cursor time as -phase PS"
    }
    set cursor_time [expr {[dict get $options -phase] * 1e-12}]
}
set peak [dict get $codes peak]
puts "lane: codes [join [lmap key {peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3 c_pre c_main c_post h} {
    format "%s %s" $key [dict get $codes $key]}] {, }], cursor [format %.1f [expr {$cursor_time * 1e12}]] ps"

# sampling instants: the bench phase of sub-ADC k falls at sample_base + (4m + k) UI, on whole ps
set stream_start 100e-12
set sample_base [expr {round(($stream_start + $cursor_time) * 1e12) * 1e-12}]
while {$sample_base < 300e-12} {
    set sample_base [expr {$sample_base + 4 * $ui}]
}
set base_ps [expr {round($sample_base * 1e12)}]

# judged words: the first starts on sub-ADC 0, with its sync symbols after the start-up's first part
set first_judged 0
while {$base_ps + 125 * ($first_judged - $sync_symbols) < round(($startup - 500e-12) * 1e12)
        || $base_ps + 125 * $first_judged < round($startup * 1e12)} {
    incr first_judged 4
}
set last_judged [expr {$first_judged + 16 * $words_judged - 1}]
set window_start [expr {$sample_base + $first_judged * $ui}]
set window_stop [expr {$sample_base + ($last_judged + 1) * $ui}]
set stop [expr {$sample_base + $last_judged * $ui + $tail}]

# phases of the capture flops and the replayed logic: ph0 rises 250 ps before sub-ADC 0 samples
set first_rise_ps [expr {$base_ps - 250}]
while {$first_rise_ps < $lane_cosim::burst_end + $lane_cosim::shift + 60} {
    incr first_rise_ps 500
}
set vvp [lane_cosim::compile_capture $work $first_rise_ps]
puts [format "lane: symbols %d to %d judged, sampled from %.3f to %.3f ns, deck to %.3f ns" \
    $first_judged $last_judged [expr {$window_start * 1e9}] [expr {($window_stop - $ui) * 1e9}] [expr {$stop * 1e9}]]

# stream: PRBS7, Gray-coded, from a fixed seed
set symbol_count [expr {int(ceil(($stop - $stream_start) / $ui)) + 8}]
set bits [stimulus::prbs7 [dict get $options -seed] [expr {2 * $symbol_count}]]
set stream [stimulus::gray_symbols $bits]
lassign [stimulus::pwl_pair $stream $ui 25e-12 $stream_start 0.0] pwl_p pwl_n

# ladder lines from the logic's own decoder, peaking as found
proc rail {level} {
    return [expr {$level ? "vdd_ip" : "0"}]
}
set pairs {}
foreach adc {0 1 2 3} {
    lappend pairs [list [dict get $codes offset$adc] [dict get $codes gain$adc]]
}
set patterns [trim_decoder::patterns $pairs $work]
set trim_pins {}
foreach pair $pairs {
    set lines [dict get $patterns [join $pair ,]]
    append trim_pins "+ [lmap line $lines {rail $line}]\n"
}
set peak_pins "[rail [expr {$peak & 1}]] [rail [expr {($peak >> 1) & 1}]]"

# lane instance, every device with the seed's mismatch by instance path
set instance "xlane padp padn ph0 ph1 ph2 ph3 iref $peak_pins\n$trim_pins"
set saves {v(vdd_die) v(xlane.bufp) v(xlane.bufn)}
foreach adc {0 1 2 3} {
    append instance "+"
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        append instance " code${adc}_$k"
    }
    append instance "\n"
    lappend saves "v(xlane.xadc$adc.holdp)" "v(xlane.xadc$adc.holdn)" "v(xlane.ckc$adc)"
}
append instance "+ vdd_ip 0 rx_lane"
lassign [mismatch::uniquify [list [dict get $settings netlist] [file join $root spice rx_sub_adc.spice] \
    [dict get $options -lane]] [list $instance ""] $receiver_model::seed] definitions top_lines

set deck "Seaglass-rx lane at $corner\n"
append deck [bench::includes [list [dict get $settings header] [dict get $settings netlist] \
    [file join $root spice rx_sub_adc.spice] [dict get $options -lane] \
    [file join $root channel rx_channel.spice] [file join $root channel rx_package.spice] \
    [file join $root channel rx_aggressor.spice]]]
append deck "\n* lane cells with the mismatch of seed $receiver_model::seed\n$definitions\n"
append deck "\n* TIA, 2 x 50 ohm\nvtiap tiap 0 $pwl_p\nvtian tian 0 $pwl_n\n"
append deck {rtiap tiap txp 50
rtian tian txn 50

* channel and pads
xchannel txp txn padp padn rx_channel
cpadp padp 0 PAD
cpadn padn 0 PAD

* rail with package and DSP aggressor
vsupply vext 0 {vdd}
xpackage vext vdd_die 0 rx_package
vword words 0 pulse(0 {vdd} 0 25p 25p 975p 2n)
rword words word 50
xaggressor word vdd_die 0 rx_aggressor mult=MULT
vip vdd_die vdd_ip 0

* reference current
iref 0 iref {20u/rfac}
}

# Start every phase high, so the operating point has the T/Hs tracking and the comparators in
# reset. Sixty latches deciding at t = 0 leave ff_cold with no operating point.
append deck "\n* sampling phases through 50 ohm, high at t = 0\n"
foreach adc {0 1 2 3} {
    set fall [expr {$sample_base + $adc * $ui - 12.5e-12}]
    append deck [format "vph%d phs%d 0 pulse({vdd} 0 %.4e 25p 25p 225p 500p)\n" $adc $adc $fall]
    append deck "rph$adc phs$adc ph$adc 50\n"
}
append deck "\n* lane, ladder lines and peaking tied to the rails\n$top_lines\n"
foreach adc {0 1 2 3} {
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        append deck "cflop${adc}_$k code${adc}_$k 0 {0.6f*cfac}\n"
    }
}

# Hold every comparator output low through the operating point. In reset the output latch keeps
# its last state, and source stepping at ff_cold left four of them balanced at mid-rail, whose
# regeneration in the first picoseconds stalled the deck on 3 ps steps.
append deck "\n* comparator output latches cleared at the operating point\n"
foreach adc {0 1 2 3} {
    append deck ".ic [join [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format "v(code%d_%d)=0" $adc $k}] { }]\n"
}
append deck "\n[lane_cosim::deck_lines $vvp $vdd]"
append deck "\n.save [join $saves { }] v(vdd_ip) i(vip)\n"
# KLU: device loading dominates and the default solver is several times slower here
append deck ".options klu\n"
append deck [format ".tran %.3e %.4e 0 MAXSTEP\n" $record_step $stop]
# The bridges and the capture flops make ngspice cut trtol from 7 to 1 for the whole circuit,
# under which the truncation-error control at ff_cold shrinks the step to nothing. They hold no
# analog state, so the deck keeps the default trtol of 7.
append deck ".control\nset xtrtol=7\nrun\n"
append deck "let power = v(vdd_ip) * i(vip)\n"
append deck [format "meas tran ip_energy integ power from=%.4e to=%.4e\n" $window_start $window_stop]
append deck [format "meas tran rail_ripple pp v(vdd_die) from=%.4e to=%.4e\n" $window_start $window_stop]
append deck "print ip_energy rail_ripple\n"
append deck "linearize [join $saves { }]\n"
append deck "set wr_singlescale\nset wr_vecnames\n"
append deck "wrdata lane.txt [join $saves { }]\n"
append deck "echo lane-run-complete\n.endc\n.end\n"
set deck [string map [list PAD [format %.4e $pad_capacitance] \
    MULT [dict get $corners::aggressor_multiplier $corner]] $deck]
if {$loss ne {}} {
    puts "lane: channel loss $loss in the lane and the AMI comparison, the block runs at the channel's own"
    set deck [string map [list "rx_channel\n" "rx_channel loss=$loss\n"] $deck]
}

# Some trims at the cold corners leave the deck with no operating point, so the deck is run
# again as its log asks. A 1 Tohm shunt on every node lets source stepping find the operating
# point, where a transient operating point starts the rail with the buffer's followers off. The
# shunt draws about 1 pA a node. A deck that stops on 3 ps steps is run again in 2 ps.
# At ff_cold a latch regenerates within one 3 ps step at a strobe deep in the run, so that deck
# takes 2 ps steps from the start rather than losing most of a run to the stop.
set started [clock milliseconds]
set step [expr {$corner eq "ff_cold" ? "2p" : "3p"}]
set shunt 0
for {set attempt 1} {1} {incr attempt} {
    set text [string map [list MAXSTEP $step] $deck]
    if {$shunt} {
        set text [string map [list ".options klu\n" ".options klu rshunt=1e12\n"] $text]
    }
    lassign [bench::try_ngspice lane $text] ok log
    if {$ok} {
        break
    }
    set handle [open [file join $work lane.log] r]
    set failed_log [read $handle]
    close $handle
    if {$attempt < 3 && !$shunt && [string match "*operating point could not be simulated*" $failed_log]} {
        puts "lane: no operating point, running again with a 1 Tohm shunt on every node"
        set shunt 1
    } elseif {$attempt < 3 && $step eq "3p" && [string match "*Timestep too small*" $failed_log]} {
        puts "lane: time step too small with 3 ps steps, running again with 2 ps"
        set step 2p
    } else {
        bench::fail $log
    }
}
set run_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set energy [lane::logged_value $log ip_energy]
set ripple [lane::logged_value $log rail_ripple]

# codes that each copy captured, every symbol of the judged words and their sync present
set stop_ps [expr {round($stop * 1e12)}]
foreach copy $lane_cosim::copies {
    if {[catch {
        set rows [lane_cosim::read_captures [file join $work captured_$copy.txt]]
        set captured($copy) [lane_cosim::captures_by_instant $rows $base_ps [lane_cosim::copy_shift $copy]]
        lane_cosim::require_instants $captured($copy) [expr {$first_judged - 16}] [expr {$last_judged + 1}] $copy
    } message]} {
        bench::fail $message
    }
}

# replay: a burst length that puts a word edge on the first judged word
set replay [dict create FIRST_RISE $first_rise_ps \
    PEAK $peak PHASE 0 \
    OFFSET0 [expr {[dict get $codes offset0] & 63}] OFFSET1 [expr {[dict get $codes offset1] & 63}] \
    OFFSET2 [expr {[dict get $codes offset2] & 63}] OFFSET3 [expr {[dict get $codes offset3] & 63}] \
    GAIN0 [dict get $codes gain0] GAIN1 [dict get $codes gain1] \
    GAIN2 [dict get $codes gain2] GAIN3 [dict get $codes gain3] \
    C_PRE [expr {[dict get $codes c_pre] & 1023}] C_MAIN [dict get $codes c_main] \
    C_POST [expr {[dict get $codes c_post] & 1023}] H [expr {[dict get $codes h] & 4095}]]
set first_count [expr {$base_ps + 125 * ($first_judged + 15) + $lane_cosim::latency}]
if {[catch {lane_cosim::place_words $work $replay $first_count} burst_end]} {
    bench::fail $burst_end
}
set first_edge $first_count
dict set replay BURST_END $burst_end
set last_edge [expr {$first_edge + 2000 * ($words_judged - 1)}]
dict set replay CLEAR_AT [expr {$first_edge - 2000}]
dict set replay STOP_AT [expr {$last_edge + $lane_cosim::shift + 500}]
set replayed [clock milliseconds]
if {[catch {
    set replay_vvp [lane_cosim::compile_replay $work lane_replay $replay]
    lane_cosim::run_vvp $work $replay_vvp
} message]} {
    bench::fail $message
}
puts [format "lane: replayed the captured codes through the logic in %.1f s, judged words counted from %.3f to %.3f ns" \
    [expr {([clock milliseconds] - $replayed) / 1000.0}] [expr {$first_edge * 1e-3}] [expr {$last_edge * 1e-3}]]

# the checker's own counts, at the capture edge and moved early and late
foreach copy $lane_cosim::copies {
    if {[catch {lane_cosim::final_counts [file join $work counts_$copy.txt] \
            [expr {$last_edge + $lane_cosim::shift + 100}]} counts]} {
        bench::fail $counts
    }
    lassign $counts bits_$copy errors_$copy sync state
    if {$state != 6} {
        bench::fail "the $copy copy of the logic is in state $state, not at the check"
    }

    # A checker that never synchronised has judged nothing, so every bit counts as wrong.
    if {!$sync} {
        puts "lane: the $copy copy's checker never synchronised, every judged bit is counted as an error"
        set errors_$copy [expr {2 * 16 * $words_judged}]
    }
}

# read the run, table columns as ngspice names them
set columns {}
foreach name $saves {
    lappend columns [string tolower $name]
}
set table [lane::read_table [file join $work lane.txt] $columns]

# comparator strobes
foreach adc {0 1 2 3} {
    set strobes($adc) [lane::rising_edges $table "v(xlane.ckc$adc)" [expr {$vdd / 2.0}]]
}

# held value and captured code of every judged instant
# The bench reads the captured code only to line the stream up with the held values for the
# eye; the errors are the logic's.
set decided {}
set held {}
for {set instant $first_judged} {$instant <= $last_judged} {incr instant} {
    set sample [expr {$sample_base + $instant * $ui}]
    set adc [expr {$instant % 4}]
    set capture [expr {$sample + $lane_cosim::capture_delay * 1e-12}]
    lappend decided [list $instant [lane::decide [lindex [dict get $captured(nominal) $instant] 1]]]

    # held value just before the first strobe after sampling
    set strobe {}
    foreach edge $strobes($adc) {
        if {$edge > $sample} {
            set strobe $edge
            break
        }
    }
    if {$strobe eq {} || $strobe > $capture} {
        bench::fail "no comparator strobe for slice $adc between [format %.3e $sample] and [format %.3e $capture]"
    }
    set t [expr {$strobe - 2e-12}]
    set value [expr {[lane::value_at $table "v(xlane.xadc$adc.holdp)" $t] - [lane::value_at $table "v(xlane.xadc$adc.holdn)" $t]}]
    lappend held [list $instant $value]
}

# align the stream with the held values, instant n holding symbol n - lag
set stream_offset [expr {int(round(($sample_base - $stream_start) / $ui))}]
set max_lag 24
set shifted {}
foreach pair $decided {
    lappend shifted [list [expr {[lindex $pair 0] + $stream_offset}] [lindex $pair 1]]
}
lassign [lane::align $stream $shifted $max_lag] lag bench_errors
set samples {}
set indexed {}
foreach pair $held {
    set index [expr {[lindex $pair 0] + $stream_offset - $lag}]
    lappend samples [list [lindex $stream $index] [lindex $pair 1]]
    lappend indexed [list $index [lindex $pair 1]]
}
set openings [lane::eye_openings $samples]
if {[catch {lane::isi_fit $stream $indexed -1 4} fit]} {
    bench::fail $fit
}

# keep timing and held values for the eye plot and the model
set held_path [file join $work held.txt]
set handle [open $held_path w]
puts $handle "# sample_base [format %.6e $sample_base] ui $ui window_start $window_start window_stop $window_stop"
foreach pair $held sample $samples {
    puts $handle [format "%.6e %.6e %d" [expr {$sample_base + [lindex $pair 0] * $ui}] \
        [lindex $pair 1] [lindex $sample 0]]
}
close $handle
set symbols_judged [llength $held]

# figures
puts "lane: $symbols_judged symbols judged, stream latency $lag symbols, lane run [format %.0f $run_seconds] s of wall time"
puts "lane: eyes [join [lmap x $openings {format %.1f [expr {$x * 1e3}]}] {, }] mV"
puts "errors = $errors_nominal"
puts "bits = $bits_nominal"
puts [format "eye_min_mv = %.2f" [expr {[lane::smallest $openings] * 1e3}]]
puts [format "energy_pj_per_bit = %.4f" [expr {$energy / (2 * $symbols_judged) * 1e12}]]
puts [format "ripple_mvpp = %.2f" [expr {$ripple * 1e3}]]
puts "errors_capture_early = $errors_early"
puts "errors_capture_late = $errors_late"
puts "bits_capture_early = $bits_early"
puts "bits_capture_late = $bits_late"
puts "peaking_code = $peak"
foreach tap {-1 0 1 2 3 4} {
    set name [expr {$tap < 0 ? "m[expr {-$tap}]" : $tap}]
    puts [format "isi_tap_%s_mv = %.2f" $name [expr {[dict get $fit taps $tap] * 1e3}]]
}
puts [format "isi_fit_residual_mv = %.2f" [expr {[dict get $fit residual] * 1e3}]]

# the model on the same symbols, codes and seed
if {$params ne {}} {
    set compared [receiver_model::compare $params $codes_path $held_path]
    if {[catch {lane::model_errors $compared [expr {[lane::smallest $openings] * 1e3}]} agreement]} {
        bench::fail $agreement
    }
    puts [format "eye_error_pct = %.2f" [dict get $agreement eye_error_pct]]
    puts [format "margin_error_pct = %.2f" [dict get $agreement margin_error_pct]]

    # the AMI receiver through pyibis-ami, on the project's channel and IBIS pin and the same symbols
    set ami_started [clock milliseconds]
    puts "lane: AMI comparison with [dict get $options -ibis]"
    if {[catch {
        set ami [ami_view::compare $settings $receiver_model::seed $params $codes_path [dict get $options -ibis] \
            [list $stream $ui $stream_start $pwl_p $pwl_n] [expr {$first_judged + $stream_offset - $lag}] $symbols_judged \
            $loss]
        set ami_error [ami_view::error_pct [dict get $ami eye_mv] [expr {[lane::smallest $openings] * 1e3}]]
    } message]} {
        bench::fail $message
    }
    puts [format "lane: AMI eyes %s mV, %.0f s of wall time" \
        [join [lmap x [dict get $ami openings] {format %.1f [expr {$x * 1e3}]}] {, }] \
        [expr {([clock milliseconds] - $ami_started) / 1000.0}]]
    puts [format "ami_eye_error_pct = %.2f" $ami_error]
}

# The rail must carry the stated ripple, so a lane on a quieter or noisier rail fails.
if {[catch {lane::check_ripple $ripple 27e-3 33e-3} message]} {
    bench::fail $message
}
bench::print_cpu_minutes
