# Block runs for the receiver model

namespace eval model_runs {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # trim elements and the indices of the lines each one switches, in the ladder's port order
    variable elements {}
    for {set j 1} {$j <= 15} {incr j} {
        lappend elements gain_unit$j [list [expr {$j - 1}]]
    }
    foreach bit {0 1 2} {
        lappend elements gain_bit$bit [list [expr {15 + $bit}]]
    }
    for {set j 1} {$j <= 7} {incr j} {
        lappend elements offset_unit$j [list [expr {17 + $j}] [expr {24 + $j}]]
    }
    foreach bit {0 1 2} {
        lappend elements offset_bit$bit [list [expr {32 + $bit}] [expr {35 + $bit}]]
    }

    # Search each comparator over 16 mV either side of its tap in 7 steps, to 0.25 mV. A sub-ADC
    # with a threshold at the edge of that bracket is searched again over 64 mV in 9 steps,
    # because the offsets drawn at ss_hot reach 25 mV.
    variable search_half_width 0.016
    variable search_steps 7
    variable wide_half_width 0.064
    variable wide_steps 9

    # thresholds of sub-ADC 0 searched at the hold node for its gain, to 0.3 mV
    variable gain_thresholds {2 14}
    variable held_half_width 0.020
    variable held_steps 7

    # Length of the strobe runs. Decisions 0.125 mV from a threshold had settled by 168 ps at
    # ss_hot, and every decision of a threshold search at ss_cold by 180 ps. A decision slows by
    # about 8 ps for each decade less overdrive.
    variable strobe_stop 240e-12

    # stated figures, not simulated
    variable noise_comparator 1.0e-3
    variable jitter 0.5e-12
}

# load what the runs share, once
foreach {part probe} {benches/lib/bench_common.tcl bench::setup benches/lib/lane_measure.tcl lane::read_table
        benches/lib/mismatch.tcl mismatch::apply benches/lib/front_end_pulse.tcl pulse::run
        channel/stimulus.tcl stimulus::pam4_levels channel/corners.tcl corners::pad_capacitance} {
    if {[info procs ::$probe] eq ""} {
        source [file join $model_runs::root $part]
    }
}

# Trim line patterns for a list of {offset gain} codes, from the RTL decoder
proc model_runs::line_patterns {codes} {
    variable root
    if {[info procs ::trim_decoder::patterns] eq ""} {
        source [file join $root benches lib trim_decoder.tcl]
    }
    set patterns [trim_decoder::patterns $codes]
    return [lmap code $codes {dict get $patterns [join $code ,]}]
}

proc model_runs::corner_value {name} {
    return [bench::require_env $name]
}

proc model_runs::netlist_files {settings} {
    variable root
    return [list [dict get $settings netlist] [file join $root spice rx_sub_adc.spice]]
}

# Operating points of the four ladders, one for each state of their trim lines.
# A state is one 38-line pattern tied to all four ladders. The states are stepped as one DC
# sweep in sixteenths, because every fresh .op of the ladders needs gmin stepping (about 3 s)
# and so does a whole line swing in one DC step, while a sixteenth converges from the last
# point. Eighths took gmin stepping at many points at ff_cold and lost the bias loop where
# many lines swing together, so a failed sweep is rerun once in thirty-seconds.
# Returns per state the vcm and, per ladder, the 15 tap differences and common modes.
proc model_runs::ladder_states {settings seed deck_name states} {
    set vdd [dict get $settings vdd]
    set work [dict get $settings work]
    set deck "reference ladders at fixed trims\n"
    append deck [bench::includes [concat [list [dict get $settings header]] [netlist_files $settings]]]
    append deck "vsupply vdd 0 {vdd}\niref 0 iref {20u/rfac}\nvstate state 0 0\n"
    append deck "xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias\n"
    append deck "cictle ictle 0 {2f*cfac}\ncibuf ibuf 0 {2f*cfac}\ncvcm vcm 0 {2f*cfac}\n"

    # each line follows the state index, flat around every integer
    set count [llength $states]
    for {set line 0} {$line < 38} {incr line} {
        set values [lmap state $states {lindex $state $line}]
        if {[llength [lsort -unique $values]] == 1} {
            append deck "vline$line line$line 0 [expr {[lindex $values 0] ? $vdd : 0}]\n"
            continue
        }
        set points {}
        set index 0
        foreach value $values {
            set level [expr {$value ? $vdd : 0}]
            lappend points [expr {$index - 0.25}] $level [expr {$index + 0.25}] $level
            incr index
        }
        append deck "bline$line line$line 0 v = pwl(v(state), [join $points {, }])\n"
    }

    set paths [dict create xbias xbias]
    set probes {v(vcm)}
    set lines [lmap line [lsearch -all [lindex $states 0] *] {string cat line $line}]
    foreach k {0 1 2 3} {
        set taps {}
        foreach side {p n} {
            for {set j 1} {$j <= 15} {incr j} {
                lappend taps l$k$side$j
                lappend probes v(l$k$side$j)
            }
        }
        append deck "xladder$k [join $taps] vcm [join $lines] ilad$k vdd 0 rx_ref_ladder\n"
        dict set paths xladder$k xadc$k.xladder
    }
    set table [file join $work $deck_name.txt]
    append deck ".options klu\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append deck "dc vstate 0 [expr {$count - 1}] SWEEPSTEP\nwrdata $table [join $probes]\n"
    append deck "echo lane-run-complete\n.endc\n.end\n"
    set deck [mismatch::apply $deck [netlist_files $settings] $paths $seed]

    # step finer where the sweep loses convergence
    foreach step {0.0625 0.03125} {
        file delete $table
        lassign [bench::try_ngspice $deck_name [string map [list SWEEPSTEP $step] $deck]] ok log
        if {$ok} {
            return [read_ladder_table $table $count [expr {round(1.0 / $step)}]]
        }
        puts "model_runs: $deck_name: the sweep in steps of $step failed, $log"
    }
    error "model_runs: $deck_name: the ladder sweep failed at every step size"
}

# Tap differences and common modes of every state in a ladder table swept in 1/per_state steps
proc model_runs::read_ladder_table {path count {per_state 16}} {
    if {![file exists $path]} {
        error "model_runs: no ladder table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {[llength $names] != 122} {
        error "model_runs: ladder table $path has [llength $names] of 122 columns"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $per_state * ($count - 1) + 1} {
        error "model_runs: ladder table $path has [llength $rows] rows for $count states"
    }
    set results {}
    set index 0
    set picked {}
    for {set row 0} {$row < [llength $rows]} {incr row $per_state} {
        lappend picked [lindex $rows $row]
    }
    foreach row $picked {
        set fields [regexp -all -inline {\S+} $row]
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "model_runs: ladder table $path holds '$field'"
            }
        }
        if {[llength $fields] != 122 || abs([lindex $fields 0] - $index) > 1e-6} {
            error "model_runs: ladder table $path is garbled at state $index"
        }
        set ladders {}
        foreach k {0 1 2 3} {
            set diffs {}
            set commons {}
            for {set j 1} {$j <= 15} {incr j} {
                set p [lindex $fields [expr {2 + 30 * $k + $j - 1}]]
                set n [lindex $fields [expr {2 + 30 * $k + 15 + $j - 1}]]
                lappend diffs [expr {$p - $n}]
                lappend commons [expr {($p + $n) / 2.0}]
            }
            lappend ladders [list $diffs $commons]
        }
        lappend results [dict create vcm [lindex $fields 1] ladders $ladders]
        incr index
    }
    return $results
}

# Switch one element away from its nominal state
proc model_runs::switch_element {pattern lines} {
    foreach line $lines {
        lset pattern $line [expr {![lindex $pattern $line]}]
    }
    return $pattern
}

# Nominal taps and each element's weight on the 15 taps of every ladder
proc model_runs::ladder_weights {settings seed} {
    variable elements
    set nominal [lindex [line_patterns {{0 64}}] 0]
    set states [list $nominal]
    foreach {name lines} $elements {
        lappend states [switch_element $nominal $lines]
    }
    set results [ladder_states $settings $seed ladders $states]
    set base [lindex $results 0]
    set weights [dict create]
    set index 1
    foreach {name lines} $elements {
        foreach k {0 1 2 3} {
            set switched [lindex [dict get [lindex $results $index] ladders] $k 0]
            set reference [lindex [dict get $base ladders] $k 0]
            dict set weights $k $name [lmap a $switched b $reference {expr {$a - $b}}]
        }
        incr index
    }
    return [dict create vcm [dict get $base vcm] taps [dict get $base ladders] weights $weights]
}

# the phase falls early in a strobe run, and the outputs are read at its end
proc model_runs::strobe_text {} {
    return "vph phs 0 pulse({vdd} 0 20p 15p 15p 1n 2n)\n"
}

# One strobe of the 15 comparators of each sub-ADC listed, each at its own input and tap levels
proc model_runs::comparator_deck {settings cm taps inputs step {adcs {0 1 2 3}}} {
    variable strobe_stop
    set deck "comparator thresholds, step $step\n"
    append deck [bench::includes [concat [list [dict get $settings header]] [netlist_files $settings]]]
    append deck "vsupply vdd 0 {vdd}\nvcmin cmin 0 $cm\n[strobe_text]"
    set paths [dict create]
    set saves {}
    set control ""

    # a clock buffer for each sub-ADC, with its T/H gate load and 15 comparators
    foreach k $adcs {
        append deck "rph$k phs ph$k 50\nxclock$k ph$k ck$k ckb$k ckc$k vdd 0 rx_clock_buffer\n"
        append deck "cck$k ck$k 0 {8f*cfac*wire}\ncckb$k ckb$k 0 {8f*cfac*wire}\ncckc$k ckc$k 0 {8f*cfac*wire}\n"
        append deck "xhold$k cmin cmin ck$k ckb$k 0 hl${k}p hl${k}n vdd 0 rx_track_hold\n"
        dict set paths xclock$k xclock$k
        dict set paths xhold$k xadc$k.xhold
        for {set j 1} {$j <= 15} {incr j} {
            set x [lindex $inputs $k [expr {$j - 1}]]
            set refp [lindex $taps $k 0 [expr {$j - 1}]]
            set refn [lindex $taps $k 1 [expr {$j - 1}]]
            set name ${k}_$j

            # Feed each input through 10 kohm onto its share of the hold capacitance, so it
            # floats through the decision as the shared hold node does.
            append deck [format "vip%s ip%s 0 %.7f\nvin%s in%s 0 %.7f\n" \
                $name $name [expr {$cm + $x / 2.0}] $name $name [expr {$cm - $x / 2.0}]]
            append deck "rip$name ip$name hp$name {10k*rfac}\nrin$name in$name hn$name {10k*rfac}\n"
            append deck "chp$name hp$name 0 {(5f*cfac + 6f*cfac*wire)/15}\n"
            append deck "chn$name hn$name 0 {(5f*cfac + 6f*cfac*wire)/15}\n"

            # taps through the ladder's output resistance and tap capacitor
            append deck [format "vrp%s rp%s 0 %.7f\nvrn%s rn%s 0 %.7f\n" $name $name $refp $name $name $refn]
            append deck "rrp$name rp$name tp$name {400*rfac}\nrrn$name rn$name tn$name {400*rfac}\n"
            append deck "ctp$name tp$name 0 {501f*cfac}\nctn$name tn$name 0 {501f*cfac}\n"
            append deck "xcomp$name hp$name hn$name tp$name tn$name ckc$k out$name outb$name vdd 0 rx_comparator\n"
            append deck "cout$name out$name 0 {0.6f*cfac}\n"
            dict set paths xcomp$name xadc$k.xcomp$j
            lappend saves v(out$name)
            append control "meas tran d$name find v(out$name) at=[format %.4e [expr {$strobe_stop - 10e-12}]]\n"
        }
    }

    append deck "\n.save [join $saves { }]\n.options klu OPSTEPPING\n"
    append deck [format ".tran 1p %.4e 0 2p\n" $strobe_stop]
    append deck ".control\nset numdgt=10\nrun\n$control"
    append deck "echo lane-run-complete\n.endc\n.end\n"
    return [mismatch::apply $deck [netlist_files $settings] $paths [dict get $settings seed]]
}

# One strobe of two replicas of sub-ADC 0, each with its own bias and clock buffer,
# their held values at two levels
proc model_runs::held_deck {settings cm levels step} {
    variable strobe_stop
    variable gain_thresholds
    set vdd [dict get $settings vdd]
    set deck "sub-ADC thresholds at the hold node, step $step\n"
    append deck [bench::includes [concat [list [dict get $settings header]] [netlist_files $settings]]]
    append deck "vsupply vdd 0 {vdd}\n[strobe_text]"
    set paths [dict create]
    set saves {}
    set control ""
    set trims [bench::trim_nets 0 64 vdd 0]
    foreach copy {a b} x $levels j $gain_thresholds {
        append deck "iref$copy 0 iref$copy {20u/rfac}\n"
        append deck "xbias$copy iref$copy ictle$copy ibuf$copy ilad0$copy ilad1$copy ilad2$copy ilad3$copy vcm$copy vdd 0 rx_bias\n"
        foreach node {ictle ibuf ilad1 ilad2 ilad3 vcm} {
            append deck "c$node$copy $node$copy 0 {2f*cfac}\n"
        }
        append deck "rph$copy phs ph$copy 50\nxclock$copy ph$copy ck$copy ckb$copy ckc$copy vdd 0 rx_clock_buffer\n"
        append deck "cck$copy ck$copy 0 {8f*cfac*wire}\ncckb$copy ckb$copy 0 {8f*cfac*wire}\ncckc$copy ckc$copy 0 {8f*cfac*wire}\n"

        # input from the buffer's output resistance
        append deck [format "vsp%s sp%s 0 %.7f\nvsn%s sn%s 0 %.7f\n" \
            $copy $copy [expr {$cm + $x / 2.0}] $copy $copy [expr {$cm - $x / 2.0}]]
        append deck "rsp$copy sp$copy bp$copy 40\nrsn$copy sn$copy bn$copy 40\n"
        append deck "xadc$copy bp$copy bn$copy ck$copy ckb$copy 0 ckc$copy vcm$copy ilad0$copy\n+ $trims\n+"
        for {set i 1} {$i <= 15} {incr i} {
            append deck " code${copy}_$i"
        }
        append deck " vdd 0 rx_sub_adc\n"
        for {set i 1} {$i <= 15} {incr i} {
            append deck "cflop${copy}_$i code${copy}_$i 0 {0.6f*cfac}\n"
        }
        dict set paths xbias$copy xbias
        dict set paths xclock$copy xclock0
        dict set paths xadc$copy xadc0
        lappend saves v(code${copy}_$j) v(xadc$copy.holdp) v(xadc$copy.holdn) v(ckc$copy)
        append control "meas tran g$copy find v(code${copy}_$j) at=[format %.4e [expr {$strobe_stop - 10e-12}]]\n"
        append control "meas tran strobe$copy when v(ckc$copy)=[expr {$vdd / 2.0}] rise=1\n"
        append control "let sample$copy = strobe$copy - 2e-12\n"
        append control "let held$copy = v(xadc$copy.holdp) - v(xadc$copy.holdn)\n"
        append control "meas tran h$copy find held$copy at=\$&sample$copy\n"
    }

    append deck "\n.save [join $saves { }]\n.options klu OPSTEPPING\n"
    append deck [format ".tran 1p %.4e 0 2p\n" $strobe_stop]
    append deck ".control\nset numdgt=10\nrun\n$control"
    append deck "echo lane-run-complete\n.endc\n.end\n"
    return [mismatch::apply $deck [netlist_files $settings] $paths [dict get $settings seed]]
}

# Run a strobe deck with source stepping for its operating point, which takes the 60
# comparators' latches in about a third of the time of gmin stepping, and fall back to
# ngspice's default order where source stepping fails. Where both fail, the operating point
# is taken from a 3 ns transient in 2 ps steps, because ngspice's own transient fallback
# steps in 100 ns and stops at once on these decks. The slowest nodes of the comparator
# deck, the hold nodes fed through 10 kohm onto about 19 fF, settle with 0.2 ns, so 3 ns
# leaves them within a microvolt.
proc model_runs::run_strobe {name deck} {
    lassign [bench::try_ngspice $name [string map {OPSTEPPING gminsteps=-1} $deck]] ok log
    if {$ok} {
        return $log
    }
    puts "model_runs: $name: source stepping failed, rerunning with gmin stepping"
    lassign [bench::try_ngspice $name [string map {OPSTEPPING {}} $deck]] ok log
    if {$ok} {
        return $log
    }
    puts "model_runs: $name: gmin stepping failed, rerunning from a transient operating point"
    set deck [string map {OPSTEPPING {} ".control\n" ".control\noptran 0 0 0 2p 3n 0\n"} $deck]
    return [bench::run_ngspice $name $deck]
}

# Strobe decks side by side, each falling back alone as run_strobe does
proc model_runs::run_strobe_batch {decks} {
    set first {}
    foreach {name deck} $decks {
        lappend first $name [string map {OPSTEPPING gminsteps=-1} $deck]
    }
    set results [bench::try_ngspice_batch $first]
    set logs [dict create]
    foreach {name deck} $decks {
        lassign [dict get $results $name] ok log
        if {!$ok} {
            puts "model_runs: $name: source stepping failed, rerunning with gmin stepping"
            lassign [bench::try_ngspice $name [string map {OPSTEPPING {}} $deck]] ok log
        }
        if {!$ok} {
            puts "model_runs: $name: gmin stepping failed, rerunning from a transient operating point"
            set log [bench::run_ngspice $name [string map {OPSTEPPING {} ".control\n" ".control\noptran 0 0 0 2p 3n 0\n"} $deck]]
        }
        dict set logs $name $log
    }
    return $logs
}

# Read one decision from an output near a rail, refusing one left between the rails
proc model_runs::decision {value vdd what} {
    if {$value > 0.75 * $vdd} {
        return 1
    }
    if {$value < 0.25 * $vdd} {
        return 0
    }
    error "model_runs: $what is undecided at the end of its strobe ([format %.3f $value] V)"
}

# Bisect every key's threshold around its centre. The command prefix decide is called with
# the step and a dict of key and input, and returns a dict of key and decision (1 when the
# input is above the threshold). Returns per key the threshold and whether the search kept
# to one side of its bracket, where the threshold may lie outside it.
proc model_runs::bisect {centres half_width steps decide} {
    set low [dict create]
    set high [dict create]
    dict for {key centre} $centres {
        dict set low $key [list [expr {$centre - $half_width}] 0]
        dict set high $key [list [expr {$centre + $half_width}] 0]
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set inputs [dict create]
        dict for {key centre} $centres {
            dict set inputs $key [expr {([lindex [dict get $low $key] 0] + [lindex [dict get $high $key] 0]) / 2.0}]
        }
        set decisions [{*}$decide $step $inputs]
        dict for {key input} $inputs {
            if {![dict exists $decisions $key]} {
                error "model_runs: step $step gave no decision for $key"
            }
            if {[dict get $decisions $key]} {
                dict set high $key [list $input 1]
            } else {
                dict set low $key [list $input 1]
            }
        }
    }
    set results [dict create]
    dict for {key centre} $centres {
        lassign [dict get $low $key] a low_moved
        lassign [dict get $high $key] b high_moved
        dict set results $key [list [expr {($a + $b) / 2.0}] [expr {!($low_moved && $high_moved)}]]
    }
    return $results
}

# Decisions of a threshold step: one deck a sub-ADC, each comparator at its own input
proc model_runs::comparator_step {settings cm taps tag step inputs} {
    set vdd [dict get $settings vdd]
    set adcs [lsort -unique [lmap key [dict keys $inputs] {lindex $key 0}]]
    set columns [lrepeat 4 [lrepeat 15 0.0]]
    dict for {key input} $inputs {
        lassign $key k j
        lset columns $k [expr {$j - 1}] $input
    }
    set decks {}
    foreach k $adcs {
        lappend decks comparators$tag${step}_$k [comparator_deck $settings $cm $taps $columns $step $k]
    }
    set logs [run_strobe_batch $decks]

    # a high output means the input is above the threshold
    set decisions [dict create]
    dict for {key input} $inputs {
        lassign $key k j
        set value [lane::logged_value [dict get $logs comparators$tag${step}_$k] d${k}_$j]
        dict set decisions $key [decision $value $vdd "comparator $j of sub-ADC $k"]
    }
    return $decisions
}

# Decisions of a hold-node step, the injection of each copy kept for the threshold
proc model_runs::held_step {settings cm step inputs} {
    variable held_injection
    set vdd [dict get $settings vdd]
    set levels [list [dict get $inputs a] [dict get $inputs b]]
    set log [run_strobe held$step [held_deck $settings $cm $levels $step]]
    set decisions [dict create]
    foreach copy {a b} x $levels {
        dict set decisions $copy [decision [lane::logged_value $log g$copy] $vdd "hold-node copy $copy"]
        dict set held_injection $copy [expr {[lane::logged_value $log h$copy] - $x}]
    }
    return $decisions
}

# Thresholds of every comparator at its tap by bisection, then two of sub-ADC 0 at its hold node
proc model_runs::thresholds {settings cm taps} {
    variable search_half_width
    variable search_steps
    variable wide_half_width
    variable wide_steps
    variable held_half_width
    variable held_steps
    variable gain_thresholds
    variable held_injection

    # narrow search from the taps
    set centres [dict create]
    foreach k {0 1 2 3} {
        for {set j 1} {$j <= 15} {incr j} {
            set i [expr {$j - 1}]
            dict set centres [list $k $j] [expr {[lindex $taps $k 0 $i] - [lindex $taps $k 1 $i]}]
        }
    }
    set found [bisect $centres $search_half_width $search_steps \
        [list model_runs::comparator_step $settings $cm $taps ""]]

    # search again over the wide bracket every sub-ADC with a threshold at the edge
    set wide {}
    dict for {key result} $found {
        if {[lindex $result 1]} {
            lappend wide [lindex $key 0]
        }
    }
    set wide [lsort -unique $wide]
    if {[llength $wide] > 0} {
        puts [format "model_runs: a threshold lies beyond %.0f mV of its tap in sub-ADC %s, searching again over %.0f mV" \
            [expr {$search_half_width * 1e3}] [join $wide {, }] [expr {$wide_half_width * 1e3}]]
        set wide_centres [dict filter $centres script {key centre} {expr {[lindex $key 0] in $wide}}]
        set again [bisect $wide_centres $wide_half_width $wide_steps \
            [list model_runs::comparator_step $settings $cm $taps wide]]
        dict for {key result} $again {
            if {[lindex $result 1]} {
                lassign $key k j
                error "model_runs: comparator $j of sub-ADC $k is outside its search bracket"
            }
            dict set found $key $result
        }
    }
    set thresholds {}
    foreach k {0 1 2 3} {
        set values {}
        for {set j 1} {$j <= 15} {incr j} {
            lappend values [lindex [dict get $found [list $k $j]] 0]
        }
        lappend thresholds $values
    }

    # the same two thresholds of sub-ADC 0 at its hold node, bracketed around the ones found
    set held_centres [dict create]
    foreach copy {a b} j $gain_thresholds {
        dict set held_centres $copy [lindex $thresholds 0 [expr {$j - 1}]]
    }
    set held_injection [dict create]
    set held_found [bisect $held_centres $held_half_width $held_steps \
        [list model_runs::held_step $settings $cm]]
    set held {}
    foreach copy {a b} {
        lassign [dict get $held_found $copy] value edge
        if {$edge} {
            error "model_runs: a threshold of sub-ADC 0 at the hold node is outside its search bracket"
        }
        lappend held [expr {$value + [dict get $held_injection $copy]}]
    }
    return [dict create thresholds $thresholds held $held]
}

# Front end as the pulse deck has it: two sub-ADCs and two T/Hs tracking
proc model_runs::front_end_text {} {
    set text {
vsupply vdd 0 {vdd}
iref 0 iref {20u/rfac}
vpeak0 peak0 0 PEAK0
vpeak1 peak1 0 PEAK1
xterm padp padn vdd 0 rx_term
xctle padp padn ctlep ctlen peak0 peak1 ictle vdd 0 rx_ctle
cctlep ctlep 0 {2f*cfac}
cctlen ctlen 0 {2f*cfac}
xbuffer ctlep ctlen bufp bufn ibuf vdd 0 rx_cml_buffer
cbufp bufp 0 {8f*cfac}
cbufn bufn 0 {8f*cfac}
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias
xadc0 bufp bufn vdd 0 0 0 vcm ilad0
+ TRIMS
+ c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11 c0_12 c0_13 c0_14 c0_15 vdd 0 rx_sub_adc
xadc1 bufp bufn vdd 0 0 0 vcm ilad1
+ TRIMS
+ c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 c1_12 c1_13 c1_14 c1_15 vdd 0 rx_sub_adc
xhold2 bufp bufn 0 vdd 0 hold2p hold2n vdd 0 rx_track_hold
xhold3 bufp bufn 0 vdd 0 hold3p hold3n vdd 0 rx_track_hold
chold2p hold2p 0 {6f*cfac*wire}
chold2n hold2n 0 {6f*cfac*wire}
chold3p hold3p 0 {6f*cfac*wire}
chold3n hold3n 0 {6f*cfac*wire}
cilad2 ilad2 0 {2f*cfac}
cilad3 ilad3 0 {2f*cfac}
}
    return $text
}

proc model_runs::front_end_paths {} {
    return {xterm xterm xctle xctle xbuffer xbuffer xbias xbias xadc0 xadc0 xadc1 xadc1
        xhold2 xadc2.xhold xhold3 xadc3.xhold}
}

proc model_runs::peak_map {settings code} {
    set vdd [dict get $settings vdd]
    return [list PEAK0 [expr {($code & 1) ? $vdd : 0}] PEAK1 [expr {($code & 2) ? $vdd : 0}] \
        TRIMS [bench::trim_nets 0 64 vdd 0]]
}

# Front-end noise at the tracking hold node, integrated by .noise at the corner's temperature
proc model_runs::front_noise_deck {settings code pad_capacitance} {
    variable root
    set deck "front-end noise\n"
    append deck [bench::includes [concat [list [dict get $settings header]] [netlist_files $settings] \
        [list [file join $root channel rx_channel.spice]]]]
    append deck "vtiap tiap 0 dc 0 ac 0.5\nvtian tian 0 dc 0 ac -0.5\n"
    append deck "rtiap tiap txp 50\nrtian tian txn 50\nxchannel txp txn padp padn rx_channel\n"
    append deck [format "cpadp padp 0 %.4e\ncpadn padn 0 %.4e\n" $pad_capacitance $pad_capacitance]
    append deck [string map [peak_map $settings $code] [front_end_text]]

    # KLU breaks .noise, so this deck keeps the default solver
    append deck ".noise v(xadc0.holdp, xadc0.holdn) vtiap dec 20 1e6 2e11\n"
    append deck ".control\nset numdgt=10\nrun\nsetplot noise2\nprint onoise_total\necho lane-run-complete\n.endc\n.end\n"
    return [mismatch::apply $deck [netlist_files $settings] [front_end_paths] [dict get $settings seed]]
}

# Large-signal transfer of the front end: a DC sweep at the pads against the linear prediction
proc model_runs::front_transfer_deck {settings code} {
    set deck "front-end DC transfer\n"
    append deck [bench::includes [concat [list [dict get $settings header]] [netlist_files $settings]]]
    append deck "vdiff txp txn dc 0\nrtxp txp padp 50\nrtxn txn padn 50\n"
    append deck [string map [peak_map $settings $code] [front_end_text]]
    append deck ".control\nset numdgt=10\ndc vdiff -0.8 0.8 0.005\n"
    append deck "let y = v(xadc0.holdp) - v(xadc0.holdn)\nprint y\necho lane-run-complete\n.endc\n.end\n"
    return [mismatch::apply $deck [netlist_files $settings] [front_end_paths] [dict get $settings seed]]
}

# transfer points from the DC sweep's log, against the linear prediction
proc model_runs::front_transfer_points {log} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set ys {}
    foreach {- index value} [regexp -all -inline -line "^(\\d+)\\s+$number\\s+($number)\\s*$" $log] {
        lappend ys $value
    }
    set count [llength $ys]
    if {$count != 321} {
        error "model_runs: DC transfer gave $count of 321 points"
    }

    # linear prediction from the slope at zero
    set middle [expr {$count / 2}]
    set slope [expr {([lindex $ys [expr {$middle + 1}]] - [lindex $ys [expr {$middle - 1}]]) / 0.01}]
    if {$slope <= 0} {
        error "model_runs: DC transfer has no positive gain"
    }
    set offset [lindex $ys $middle]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {-0.8 + 0.005 * $i}]
        lappend points [expr {$slope * $x}] [expr {[lindex $ys $i] - $offset}]
    }
    return [dict create gain $slope points $points]
}

# Pulse records of every peaking code from the pulse run's files
proc model_runs::pulse_records {work} {
    set records {}
    set step {}
    foreach code {0 1 2 3} {
        set table [lane::read_table [file join $work pulse$code.txt] {hold}]
        set rows [dict get $table rows]
        set times [lmap row $rows {lindex $row 0}]
        set values [lmap row $rows {lindex $row 1}]
        if {abs([lindex $times 0]) > 1e-15} {
            error "model_runs: pulse record $code does not start at time 0"
        }
        set this_step [expr {[lindex $times 1] - [lindex $times 0]}]
        if {$step eq ""} {
            set step $this_step
        }
        if {abs($this_step - $step) > 1e-16 || abs([lindex $times end] - $step * ([llength $times] - 1)) > 1e-14} {
            error "model_runs: pulse record $code is not on a uniform step"
        }

        # remove the baseline ahead of the pulse
        set baseline [lane::value_at $table hold [expr {$pulse::start - 30e-12}]]
        lappend records [lmap v $values {expr {$v - $baseline}}]
    }
    return [dict create step $step records $records]
}

proc model_runs::numbers {values} {
    return [join [lmap v $values {format %.6e $v}] { }]
}

# Write the parameter file from the figures of the block runs
proc model_runs::write_file {path data} {
    variable elements
    variable noise_comparator
    variable jitter
    set records {}
    lappend records "seaglass-rx model parameters 1"
    lappend records "# block runs at [dict get $data corner] with seed [dict get $data seed]"
    foreach name {corner process} {
        lappend records "$name [dict get $data $name]"
    }
    foreach name {vdd temp rfac cfac wire} {
        lappend records "$name [format %.6e [dict get $data $name]]"
    }
    lappend records "seed [dict get $data seed]"
    lappend records "ui [format %.6e $pulse::ui]"
    lappend records "levels [numbers [dict get $data levels]]"
    lappend records "pulse_step [format %.6e [dict get $data pulse_step]]"
    lappend records "pulse_start [format %.6e $pulse::start]"
    lappend records "# clock_delay from the bench phase to the sample, the gate delay of\
 [format %.6e [dict get $data gate_delay]] plus the mean shift fitted in the clocked decks"
    lappend records "clock_delay [format %.6e [dict get $data clock_delay]]"
    foreach code {0 1 2 3} record [dict get $data pulses] {
        lappend records "pulse $code [llength $record] [numbers $record]"
    }
    lappend records "# clocked code shift gain memory3 memory4 slew offset, fitted to four switching T/Hs"
    foreach code {0 1 2 3} {
        set fit [dict get $data clocked $code]
        lappend records "clocked $code [numbers [lmap name {shift gain memory3 memory4 slew offset} {dict get $fit $name}]]"
    }
    set points [dict get $data transfer]
    lappend records "transfer [expr {[llength $points] / 2}] [numbers $points]"
    lappend records "# noise_front from .noise at the hold node while tracking, which holds the switch's kT/C"
    lappend records "noise_front [format %.6e [dict get $data noise_front]]"
    lappend records "# noise_comparator and jitter are stated, not simulated"
    lappend records "noise_comparator [format %.6e $noise_comparator]"
    lappend records "jitter [format %.6e $jitter]"
    lappend records "# adc gain from two thresholds of sub-ADC 0 searched at its hold node, used for all four"
    foreach k {0 1 2 3} {
        lappend records "adc $k gain [format %.6e [lindex [dict get $data gains] $k]]"
        lappend records "adc $k thresholds [numbers [lindex [dict get $data thresholds] $k]]"
        foreach {name -} $elements {
            lappend records "adc $k element $name [numbers [dict get $data weights $k $name]]"
        }
    }

    # write only a whole file
    set handle [open $path w]
    puts $handle [join $records \n]
    close $handle
}

# Write the parameter file at the corner with one seed, from block runs made in this
# bench's own run folder
proc model_runs::write {settings seed path} {
    return [make $settings $seed $path]
}

# Run every block at the corner with one seed and write the parameter file
proc model_runs::make {settings seed path} {
    variable gain_thresholds
    mismatch::check_seed $seed
    dict set settings seed $seed
    set work [dict get $settings work]
    set pad_capacitance [corners::pad_capacitance]
    set started [clock milliseconds]

    # pulse responses at the four peaking codes, then the clocked terms of each
    puts "model_runs: pulse responses with seed $seed"
    set pulse_result [pulse::run $settings $pad_capacitance $seed]
    set pulses [pulse_records $work]
    set code [dict get $pulse_result code]
    puts "model_runs: clocked front end with seed $seed"
    set clocked_held [pulse::clocked_run $settings $pad_capacitance $seed $pulse_result]

    # ladders at nominal trims and with each element switched
    puts "model_runs: ladder taps and trim weights"
    set ladders [ladder_weights $settings $seed]
    set cm [dict get $ladders vcm]
    set taps [lmap ladder [dict get $ladders taps] {
        set diffs [lindex $ladder 0]
        set commons [lindex $ladder 1]
        list [lmap d $diffs c $commons {expr {$c + $d / 2.0}}] [lmap d $diffs c $commons {expr {$c - $d / 2.0}}]
    }]

    # comparator thresholds and the sub-ADC gain
    puts "model_runs: comparator thresholds by bisection"
    set found [thresholds $settings $cm $taps]
    set thresholds [dict get $found thresholds]
    lassign $gain_thresholds low_index high_index
    lassign [dict get $found held] held_low held_high
    set gain [expr {([lindex $thresholds 0 [expr {$high_index - 1}]] - [lindex $thresholds 0 [expr {$low_index - 1}]]) \
        / ($held_high - $held_low)}]
    if {$gain < 0.7 || $gain > 1.3} {
        error "model_runs: sub-ADC gain [format %.3f $gain] is implausible"
    }
    puts [format "model_runs: sub-ADC 0 gain %.4f from thresholds %d and %d at the hold node" \
        $gain $low_index $high_index]

    # noise and large-signal transfer at the chosen peaking code, side by side
    puts "model_runs: front-end noise and transfer at peaking code $code"
    set results [bench::try_ngspice_batch [list noise [front_noise_deck $settings $code $pad_capacitance] \
        transfer [front_transfer_deck $settings $code]]]
    foreach name {noise transfer} {
        lassign [dict get $results $name] ok log($name)
        if {!$ok} {
            error "model_runs: $log($name)"
        }
    }
    set noise [lane::logged_value $log(noise) onoise_total]
    set transfer [front_transfer_points $log(transfer)]

    # clocked terms through the transfer
    set clocked [pulse::clocked_fits $pulse_result $clocked_held [dict get $pulses records] \
        [dict get $pulses step] [dict get $transfer points]]

    # write the records
    set data [dict create corner [dict get $settings corner] process [corner_value SIGNOFF_PROCESS] \
        vdd [dict get $settings vdd] temp [corner_value SIGNOFF_TEMP] rfac [corner_value SIGNOFF_RFAC] \
        cfac [corner_value SIGNOFF_CFAC] wire [corner_value SIGNOFF_WIRE] seed $seed \
        levels [stimulus::pam4_levels] pulse_step [dict get $pulses step] \
        clock_delay [dict get $clocked sample_delay] gate_delay [dict get $clocked gate_delay] \
        clocked [dict get $clocked fits] pulses [dict get $pulses records] \
        transfer [dict get $transfer points] noise_front $noise gains [lrepeat 4 $gain] \
        thresholds $thresholds weights [dict get $ladders weights]]
    write_file $path $data
    puts [format "model_runs: wrote %s in %.0f s" $path [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [dict create pulse $pulse_result clocked $clocked gain $gain noise $noise thresholds $thresholds \
        transfer_gain [dict get $transfer gain]]
}
