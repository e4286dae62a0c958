# Sub-ADC transfer bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/sub_adc_measure.tcl} {
    source [file join $root $part]
}

set settings [bench::setup sub_adc]
set vdd [dict get $settings vdd]

# slow differential ramp, one sample every 500 ps
set period 500e-12
set samples 90
set span 0.18
set start 1e-9
set stop [expr {$start + ($samples + 1) * $period}]

set deck "sub-ADC transfer\n"
append deck [bench::includes [list [dict get $settings header] [dict get $settings netlist] \
    [file join $root spice rx_sub_adc.spice]]]
set low [expr {0.28 - $span / 2.0}]
set high [expr {0.28 + $span / 2.0}]
append deck [format {
* input ramp from the buffer's output impedance, 40 ohm a side
vinp inp 0 PWL(0 %3$.4f %1$.4e %3$.4f %2$.4e %4$.4f)
vinn inn 0 PWL(0 %4$.4f %1$.4e %4$.4f %2$.4e %3$.4f)
} $start $stop $low $high]
append deck {rinp inp tp 40
rinn inn tn 40
vsupply vdd 0 {vdd}

* bias, clocks and sub-ADC at nominal trims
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
xadc tp tn ck ckb 0 ckc vcm ilad0
}
append deck "+ [bench::trim_nets 0 64 vdd 0]\n"
append deck "+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd 0 rx_sub_adc\n"
set saves {v(xadc.holdp) v(xadc.holdn) v(ckc) v(ph)}
foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    append deck "cflop$k c$k 0 {0.6f*cfac}\n"
    lappend saves "v(c$k)"
}
append deck "\n.save [join $saves { }]\n"
append deck ".options klu\n"
append deck [format ".tran 2p %.4e 0 2p\n" $stop]
append deck ".control\nrun\nlinearize [join $saves { }]\nset wr_singlescale\nset wr_vecnames\n"
append deck "wrdata transfer.txt [join $saves { }]\necho lane-run-complete\n.endc\n.end\n"

bench::run_ngspice transfer $deck
set columns {}
foreach name $saves {
    lappend columns [string tolower $name]
}
if {[catch {lane::read_table [file join [dict get $settings work] transfer.txt] $columns} table]} {
    bench::fail $table
}

# held value and code at every strobe
set strobes [lane::rising_edges $table v(ckc) [expr {$vdd / 2.0}]]
if {[catch {sub_adc::kicks $table $strobes $start $stop} kicks]} {
    bench::fail $kicks
}
lassign $kicks kick_diff kick_common
set points {}
foreach strobe $strobes {
    if {$strobe < $start || $strobe + 200e-12 > $stop} {
        continue
    }
    set before [expr {$strobe - 2e-12}]
    set after [expr {$strobe + 150e-12}]
    set held [expr {[lane::value_at $table v(xadc.holdp) $before] - [lane::value_at $table v(xadc.holdn) $before]}]
    set outputs {}
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        lappend outputs [expr {[lane::value_at $table v(c$k) $after] > $vdd / 2.0}]
    }
    lappend points [list $held $outputs]
}
if {[llength $points] < 40} {
    bench::fail "only [llength $points] strobes in the ramp"
}

# thresholds and the straight line through them
if {[catch {lane::thresholds $points 15} thresholds]} {
    bench::fail $thresholds
}
lassign [lane::line_fit {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7} $thresholds] slope intercept worst

puts "sub_adc: thresholds [join [lmap t $thresholds {format %.1f [expr {$t * 1e3}]}] { }] mV"
puts [format "sub_adc_gain = %.4f" [expr {0.02 / $slope}]]
puts [format "sub_adc_offset_mv = %.2f" [expr {$intercept * 1e3}]]
puts [format "sub_adc_inl_mv = %.2f" [expr {$worst * 1e3}]]
puts [format "kick_diff_mv = %.3f" [expr {$kick_diff * 1e3}]]
puts [format "kick_common_mv = %.3f" [expr {$kick_common * 1e3}]]
bench::print_cpu_minutes
