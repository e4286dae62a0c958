# Sub-ADC strobe kick bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/sub_adc_measure.tcl} {
    source [file join $root $part]
}

set settings [bench::setup sub_adc]
set vdd [dict get $settings vdd]

# Held levels in mV, one a strobe. The first is a warm-up and is not judged. The full-scale
# levels set every comparator alike, and the others sit 1 mV off a tap, so that one
# comparator decides late while the rest kick the hold node.
set levels {0 160 -160 139 -141 101 -99 59 -61 21 -19 1 -1}
set period 500e-12
set first_sample 1000e-12
set settle_after 200e-12
set stop [expr {$first_sample + [llength $levels] * $period}]

# step the input inside the reset, 200 ps after each sampling edge
set points_p {}
set points_n {}
set index 0
foreach level $levels {
    set side [expr {$level * 1e-3 / 2.0}]
    if {$index == 0} {
        lappend points_p 0 [expr {0.28 + $side}]
        lappend points_n 0 [expr {0.28 - $side}]
    } else {
        set change [expr {$first_sample + ($index - 1) * $period + $settle_after}]
        set previous [expr {[lindex $levels [expr {$index - 1}]] * 1e-3 / 2.0}]
        lappend points_p $change [expr {0.28 + $previous}] [expr {$change + 20e-12}] [expr {0.28 + $side}]
        lappend points_n $change [expr {0.28 - $previous}] [expr {$change + 20e-12}] [expr {0.28 - $side}]
    }
    incr index
}

set deck "sub-ADC strobe kick\n"
append deck [bench::includes [list [dict get $settings header] [dict get $settings netlist] \
    [file join $root spice rx_sub_adc.spice]]]
append deck "* held levels from the buffer's output impedance, 40 ohm a side\n"
append deck [bench::pwl_line vinp inp $points_p] "\n"
append deck [bench::pwl_line vinn inn $points_n] "\n"
append deck {rinp inp tp 40
rinn inn tn 40
vsupply vdd 0 {vdd}

* bias and the slice's own clock
iref 0 iref {20u/rfac}
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias
cictle ictle 0 {2f*cfac}
cibuf ibuf 0 {2f*cfac}
vph phs 0 pulse(0 {vdd} 737.5p 25p 25p 225p 500p)
rph phs ph 50
xclock ph ck ckb ckc vdd 0 rx_clock_buffer
cck ck 0 {8f*cfac*wire}
cckb ckb 0 {8f*cfac*wire}
cckc ckc 0 {8f*cfac*wire}

* The reset clock is the ck of the slice sampled one UI earlier, from its own buffer, which
* also drives that slice's T/H.
vphr phrs 0 pulse(0 {vdd} 612.5p 25p 25p 225p 500p)
rphr phrs phr 50
xclockr phr ckr ckbr ckcr vdd 0 rx_clock_buffer
cckr ckr 0 {8f*cfac*wire}
cckbr ckbr 0 {8f*cfac*wire}
cckcr ckcr 0 {8f*cfac*wire}
vheldr heldr 0 0.28
xholdr heldr heldr ckr ckbr 0 holdrp holdrn vdd 0 rx_track_hold
choldrp holdrp 0 {190f*cfac}
choldrn holdrn 0 {190f*cfac}

* sub-ADC at nominal trims
xadc tp tn ck ckb ckr ckc vcm ilad0
}
append deck "+ [bench::trim_nets 0 64 vdd 0]\n"
append deck "+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd 0 rx_sub_adc\n"
set saves {v(xadc.holdp) v(xadc.holdn) v(ck) v(ckc) v(ckr)}
foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    append deck "cflop$k c$k 0 {0.6f*cfac}\n"
    lappend saves "v(c$k)" "v(xadc.xcomp$k.sp)" "v(xadc.xcomp$k.sn)"
}
append deck "\n.save [join $saves { }]\n"
append deck ".options klu\n"
append deck [format ".tran 2p %.4e 0 2p\n" $stop]
append deck ".control\nrun\nlinearize [join $saves { }]\nset wr_singlescale\nset wr_vecnames\n"
append deck "wrdata strobes.txt [join $saves { }]\necho lane-run-complete\n.endc\n.end\n"

bench::run_ngspice strobes $deck
set columns [lmap name $saves {string tolower $name}]
if {[catch {lane::read_table [file join [dict get $settings work] strobes.txt] $columns} table]} {
    bench::fail $table
}

# find the sampling edges, strobes and reset starts
set half [expr {$vdd / 2.0}]
if {[catch {
    set samples [sub_adc::crossings $table v(ck) $half falling]
    set strobes [sub_adc::crossings $table v(ckc) $half rising]
    set resets [sub_adc::crossings $table v(ckr) $half rising]
} message]} {
    bench::fail $message
}

# Judge each strobe from 2 ps before it until the last comparator has latched, which must
# come before the reset.
set kicks {}
set latest_latch 0.0
set earliest_reset 1.0
set judged 0
foreach sample $samples {
    set index [expr {round(($sample - $first_sample) / $period)}]
    if {$index < 1 || $index >= [llength $levels]} {
        continue
    }
    set strobe {}
    foreach edge $strobes {
        if {$edge > $sample} {
            set strobe $edge
            break
        }
    }
    set reset {}
    foreach edge $resets {
        if {$edge > $sample} {
            set reset $edge
            break
        }
    }
    if {$strobe eq {} || $reset eq {} || $strobe > $sample + $period || $reset > $sample + $period} {
        bench::fail "no strobe or reset within a period of the sample at $sample"
    }
    set end $strobe
    set code 0
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {[catch {sub_adc::latch_time $table v(xadc.xcomp$k.sp) v(xadc.xcomp$k.sn) $half \
                $strobe [expr {$sample + $period}]} latch]} {
            bench::fail "strobe at $strobe, comparator $k: $latch"
        }
        set end [expr {max($end, $latch)}]
    }
    if {$end >= $reset} {
        bench::fail [format "strobe at %.1f ps: last latch at %.1f ps, after the reset at %.1f ps" \
            [expr {$strobe * 1e12}] [expr {$end * 1e12}] [expr {$reset * 1e12}]]
    }
    set before [expr {$strobe - 2e-12}]
    set held [expr {[lane::value_at $table v(xadc.holdp) $before] - [lane::value_at $table v(xadc.holdn) $before]}]
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        incr code [expr {[lane::value_at $table v(c$k) $reset] > $half}]
    }
    set pair [sub_adc::kick $table $before $end]
    lappend kicks $pair
    lassign $pair diff common
    puts [format "sub_adc: level %+4d mV, held %+7.2f mV, code %2d, last latch %5.1f ps, reset %5.1f ps after sampling, kick %+.3f mV, common %+.3f mV" \
        [lindex $levels $index] [expr {$held * 1e3}] $code [expr {($end - $sample) * 1e12}] \
        [expr {($reset - $sample) * 1e12}] [expr {$diff * 1e3}] [expr {$common * 1e3}]]
    set latest_latch [expr {max($latest_latch, $end - $sample)}]
    set earliest_reset [expr {min($earliest_reset, $reset - $sample)}]
    incr judged
}
if {$judged != [llength $levels] - 1} {
    bench::fail "judged $judged strobes, not [expr {[llength $levels] - 1}]"
}

lassign [sub_adc::worst $kicks] kick_diff kick_common
puts [format "kick_diff_mv = %.3f" [expr {$kick_diff * 1e3}]]
puts [format "kick_common_mv = %.3f" [expr {$kick_common * 1e3}]]
puts [format "latch_ps = %.1f" [expr {$latest_latch * 1e12}]]
puts [format "reset_ps = %.1f" [expr {$earliest_reset * 1e12}]]
bench::print_cpu_minutes
