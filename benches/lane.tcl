# Lane bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lane_measure.tcl benches/bench_common.tcl benches/front_end_pulse.tcl
        channel/stimulus.tcl channel/corners.tcl} {
    source [file join $root $part]
}

# timing of the stream and the run, seconds
set ui 125e-12
set startup 1.5e-9
set symbols_judged 160
set capture_delay 250e-12
set capture_shift 150e-12
set record_step 5e-12

# options: another lane netlist and fixed codes, for the bench's own tests
set options [dict create \
    -lane [file join $root spice rx_lane.spice] \
    -peak auto \
    -phase auto \
    -seed 1]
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

# peaking code and sampling phase from the pulse response, unless given
if {[dict get $options -peak] eq "auto" || [dict get $options -phase] eq "auto"} {
    set chosen [pulse::run $settings $pad_capacitance]
    set best [dict get $chosen code[dict get $chosen code]]
    puts [format "lane: pulse: code %d, cursor %.1f mV, sum |h_k/h0| %.3f, at %.1f ps, clock delay %.1f ps" \
        [dict get $chosen code] [expr {[dict get $best cursor] * 1e3}] \
        [expr {[dict get $best isi] / [dict get $best cursor]}] \
        [expr {[dict get $best time] * 1e12}] [expr {[dict get $chosen ck_delay] * 1e12}]]
    set peak [dict get $chosen code]
    set cursor_time [expr {[dict get $best time] - [dict get $chosen ck_delay]}]
}
if {[dict get $options -peak] ne "auto"} {
    set peak [dict get $options -peak]
}
if {[dict get $options -phase] ne "auto"} {
    set cursor_time [expr {[dict get $options -phase] * 1e-12}]
}

# stream: PRBS7, Gray-coded, from a fixed seed
set stream_start 100e-12
set sample_base [expr {$stream_start + $cursor_time}]
while {$sample_base < 300e-12} {
    set sample_base [expr {$sample_base + 4 * $ui}]
}
set stop [expr {$startup + ($symbols_judged + 4) * $ui + $capture_delay + $capture_shift + 100e-12}]
set symbol_count [expr {int(ceil(($stop - $stream_start) / $ui)) + 8}]
set bits [stimulus::prbs7 [dict get $options -seed] [expr {2 * $symbol_count}]]
set stream [stimulus::gray_symbols $bits]
lassign [stimulus::pwl_pair $stream $ui 25e-12 $stream_start 0.0] pwl_p pwl_n

# static codes tied to the rails: trims nominal, peaking as chosen
proc rail {level} {
    return [expr {$level ? "vdd_ip" : "0"}]
}
set trim_pins {}
foreach adc {0 1 2 3} {
    append trim_pins "+ [bench::trim_nets 0 64 vdd_ip 0]\n"
}
set peak_pins "[rail [expr {$peak & 1}]] [rail [expr {($peak >> 1) & 1}]]"

set deck "Seaglass-rx lane at $corner\n"
append deck [bench::includes [list [dict get $settings header] [dict get $settings netlist] \
    [file join $root spice rx_sub_adc.spice] [dict get $options -lane] \
    [file join $root channel rx_channel.spice] [file join $root channel rx_package.spice] \
    [file join $root channel rx_aggressor.spice]]]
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
append deck "\n* sampling phases through 50 ohm\n"
foreach adc {0 1 2 3} {
    set delay [expr {$sample_base + $adc * $ui - 250e-12 - 12.5e-12}]
    append deck [format "vph%d phs%d 0 pulse(0 {vdd} %.4e 25p 25p 225p 500p)\n" $adc $adc $delay]
    append deck "rph$adc phs$adc ph$adc 50\n"
}
append deck "\n* lane, trims and peaking tied to the rails, codes loaded by the capture flops\n"
append deck "xlane padp padn ph0 ph1 ph2 ph3 iref $peak_pins\n$trim_pins"
set saves {v(vdd_die) v(xlane.bufp) v(xlane.bufn)}
foreach adc {0 1 2 3} {
    append deck "+"
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        append deck " code${adc}_$k"
        lappend saves "v(code${adc}_$k)"
    }
    append deck "\n"
    lappend saves "v(xlane.xadc$adc.holdp)" "v(xlane.xadc$adc.holdn)" "v(xlane.ckc$adc)"
}
append deck "+ vdd_ip 0 rx_lane\n"
foreach adc {0 1 2 3} {
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        append deck "cflop${adc}_$k code${adc}_$k 0 {0.6f*cfac}\n"
    }
}
set window_start $startup
set window_stop [expr {$startup + $symbols_judged * $ui}]
append deck "\n.save [join $saves { }] v(vdd_ip) i(vip)\n"
# KLU: device loading dominates and the default solver is several times slower here
append deck ".options klu\n"
append deck [format ".tran %.3e %.4e 0 MAXSTEP\n" $record_step $stop]
append deck ".control\nrun\n"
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

# Steps of up to 3 ps cut the run by a third, but Newton can stall on them in the first
# tens of picoseconds; rerun with 2 ps steps when that happens.
set started [clock milliseconds]
lassign [bench::try_ngspice lane [string map {MAXSTEP 3p} $deck]] ok log
if {!$ok} {
    set handle [open [file join $work lane.log] r]
    set failed_log [read $handle]
    close $handle
    if {![string match "*Timestep too small*" $failed_log]} {
        puts stderr $log
        exit 1
    }
    puts "lane: time step too small with 3 ps steps, running again with 2 ps"
    set log [bench::run_ngspice lane [string map {MAXSTEP 2p} $deck]]
}
set run_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set energy [lane::logged_value $log ip_energy]
set ripple [lane::logged_value $log rail_ripple]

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

# decide every judged instant at the capture edge and moved by -+150 ps
set decided {}
set early {}
set late {}
set held {}
set instant 0
set threshold [expr {$vdd / 2.0}]
while {1} {
    set sample [expr {$sample_base + $instant * $ui}]
    if {$sample >= $window_stop} {
        break
    }
    if {$sample < $window_start} {
        incr instant
        continue
    }
    set adc [expr {$instant % 4}]
    set capture [expr {$sample + $capture_delay}]
    set results {}
    foreach t [list $capture [expr {$capture - $capture_shift}] [expr {$capture + $capture_shift}]] {
        set voltages {}
        foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            lappend voltages [lane::value_at $table "v(code${adc}_$k)" $t]
        }
        lappend results [lane::decide [lane::thermometer_code $voltages $threshold]]
    }
    lappend decided [list $instant [lindex $results 0]]
    lappend early [list $instant [lindex $results 1]]
    lappend late [list $instant [lindex $results 2]]

    # held value at the first strobe after sampling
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
    incr instant
}

# align the stream with the decisions, instant n holding symbol n - lag
set stream_offset [expr {int(round(($sample_base - $stream_start) / $ui))}]
set max_lag 24
set shifted {}
foreach pair $decided {
    lappend shifted [list [expr {[lindex $pair 0] + $stream_offset}] [lindex $pair 1]]
}
lassign [lane::align $stream $shifted $max_lag] lag errors
set errors_early 0
set errors_late 0
foreach list_name {early late} {
    set sent {}
    set got {}
    foreach pair [set $list_name] {
        lappend sent [lindex $stream [expr {[lindex $pair 0] + $stream_offset - $lag}]]
        lappend got [lindex $pair 1]
    }
    set errors_$list_name [lane::bit_errors $sent $got]
}
set samples {}
foreach pair $held {
    lappend samples [list [lindex $stream [expr {[lindex $pair 0] + $stream_offset - $lag}]] [lindex $pair 1]]
}
set openings [lane::eye_openings $samples]

# keep timing and held values for the eye plot
set handle [open [file join $work held.txt] w]
puts $handle "# sample_base [format %.6e $sample_base] ui $ui window_start $window_start window_stop $window_stop"
foreach pair $held sample $samples {
    puts $handle [format "%.6e %.6e %d" [expr {$sample_base + [lindex $pair 0] * $ui}] [lindex $pair 1] [lindex $sample 0]]
}
close $handle
set bit_count [expr {2 * [llength $decided]}]

# figures
puts "lane: [llength $decided] symbols decided, latency $lag symbols, lane run [format %.0f $run_seconds] s of wall time"
puts "lane: eyes [join [lmap x $openings {format %.1f [expr {$x * 1e3}]}] {, }] mV"
puts "errors = $errors"
puts "bits = $bit_count"
puts [format "eye_min_mv = %.2f" [expr {[lane::smallest $openings] * 1e3}]]
puts [format "energy_pj_per_bit = %.4f" [expr {$energy / $bit_count * 1e12}]]
puts [format "ripple_mvpp = %.2f" [expr {$ripple * 1e3}]]
puts "errors_capture_early = $errors_early"
puts "errors_capture_late = $errors_late"
puts "peaking_code = $peak"
