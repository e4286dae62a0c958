# Ladder trim bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/model_runs.tcl} {
    source [file join $root $part]
}

namespace eval trim {}

# Trim figures of one ladder from its states: offsets -32..31 at gain 64, then gains 0..127
# at offset 0. Each state is a pair of 15 tap differences and 15 tap common modes.
proc trim::figures {states vcm} {
    if {[llength $states] != 192} {
        error "trim: [llength $states] ladder states, not 192"
    }
    set offsets [lrange $states 0 63]
    set gains [lrange $states 64 end]
    set mean {}
    foreach state $offsets {
        set diffs [lindex $state 0]
        lappend mean [expr {[tcl::mathop::+ {*}$diffs] / [llength $diffs]}]
    }
    set span [lmap state $gains {expr {[lindex $state 0 end] - [lindex $state 0 0]}}]

    # offset: mean threshold against code
    set centre [lindex $mean 32]
    set offset_range [expr {min([lindex $mean end] - $centre, $centre - [lindex $mean 0])}]
    set offset_step 0.0
    set monotonic 1
    foreach a [lrange $mean 0 end-1] b [lrange $mean 1 end] {
        set offset_step [expr {max($offset_step, abs($b - $a))}]
        if {$b <= $a} {
            set monotonic 0
        }
    }

    # gain: span against code, relative to the span at 64
    set nominal [lindex $span 64]
    if {$nominal <= 0} {
        error "trim: ladder span at gain 64 is not positive"
    }
    set gain_range [expr {min([lindex $span end] / $nominal - 1.0, 1.0 - [lindex $span 0] / $nominal)}]
    set gain_step 0.0
    foreach a [lrange $span 0 end-1] b [lrange $span 1 end] {
        set gain_step [expr {max($gain_step, abs($b - $a) / $nominal)}]
        if {$b <= $a} {
            set monotonic 0
        }
    }

    # common mode of every tap at the four end codes
    set cm_error 0.0
    foreach state [list [lindex $offsets 0] [lindex $offsets end] [lindex $gains 0] [lindex $gains end]] {
        foreach common [lindex $state 1] {
            set cm_error [expr {max($cm_error, abs($common - $vcm))}]
        }
    }
    return [dict create offset_range $offset_range offset_step $offset_step gain_range $gain_range \
        gain_step $gain_step monotonic $monotonic cm_error $cm_error]
}

# Worst of several ladders' figures
proc trim::worst {all} {
    set result [dict create offset_range {} offset_step 0.0 gain_range {} gain_step 0.0 monotonic 1 cm_error 0.0]
    foreach figures $all {
        foreach name {offset_range gain_range} {
            set value [dict get $figures $name]
            if {[dict get $result $name] eq "" || $value < [dict get $result $name]} {
                dict set result $name $value
            }
        }
        foreach name {offset_step gain_step cm_error} {
            dict set result $name [expr {max([dict get $result $name], [dict get $figures $name])}]
        }
        dict set result monotonic [expr {[dict get $result monotonic] && [dict get $figures monotonic]}]
    }
    return $result
}

# Code list of the bench, offsets then gains
proc trim::codes {} {
    set codes {}
    for {set offset -32} {$offset <= 31} {incr offset} {
        lappend codes [list $offset 64]
    }
    for {set gain 0} {$gain <= 127} {incr gain} {
        lappend codes [list 0 $gain]
    }
    return $codes
}

# Run the bench when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set settings [bench::setup trim]
    set patterns [model_runs::line_patterns [trim::codes]]
    set all {}

    # The ladders of the lane's seed and of the first three samples. The later samples of the
    # model_samples bench serve its convergence row only.
    foreach seed {alder birch cedar elm} {
        puts "trim: four ladders with seed $seed, 192 trim codes"
        if {[catch {model_runs::ladder_states $settings $seed ladders_$seed $patterns} results]} {
            bench::fail $results
        }
        foreach k {0 1 2 3} {
            set states [lmap state $results {lindex [dict get $state ladders] $k}]
            set figures [trim::figures $states [dict get [lindex $results 32] vcm]]
            puts [format "trim: %s sub-ADC %d: offset %.2f mV range, %.3f mV step; gain %.2f %% range, %.3f %% step; monotonic %d" \
                $seed $k [expr {[dict get $figures offset_range] * 1e3}] [expr {[dict get $figures offset_step] * 1e3}] \
                [expr {[dict get $figures gain_range] * 100}] [expr {[dict get $figures gain_step] * 100}] \
                [dict get $figures monotonic]]
            lappend all $figures
        }
    }
    set worst [trim::worst $all]
    puts [format "offset_range_mv = %.3f" [expr {[dict get $worst offset_range] * 1e3}]]
    puts [format "offset_step_mv = %.4f" [expr {[dict get $worst offset_step] * 1e3}]]
    puts [format "gain_range_pct = %.3f" [expr {[dict get $worst gain_range] * 100}]]
    puts [format "gain_step_pct = %.4f" [expr {[dict get $worst gain_step] * 100}]]
    puts "monotonic = [dict get $worst monotonic]"
    puts [format "cm_error_mv = %.3f" [expr {[dict get $worst cm_error] * 1e3}]]
    bench::print_cpu_minutes
}
