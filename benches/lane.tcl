# Lane bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lane_measure.tcl]
source [file join $root channel stimulus.tcl]
source [file join $root channel corners.tcl]

# timing of the stream and the run, seconds
set ui 125e-12
set startup 3e-9
set symbols_judged 160
set capture_delay 250e-12
set capture_shift 150e-12
set record_step 5e-12

# options: the lane netlist and fixed codes for the bench's own tests
set options [dict create \
    -lane [file join $root spice rx_lane.spice] \
    -sub_adc [file join $root spice rx_sub_adc.spice] \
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

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

set work [require_env SIGNOFF_DIR]
set header [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set corner [require_env SIGNOFF_CORNER]
set vdd [require_env SIGNOFF_VDD]
foreach file [list $header $netlist [dict get $options -lane] [dict get $options -sub_adc]] {
    if {![file readable $file]} {
        fail "missing netlist or header $file"
    }
}
if {![dict exists $corners::aggressor_multiplier $corner]} {
    fail "no aggressor multiplier for corner $corner"
}
file mkdir $work

# ngspice set-up for this folder
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
puts $init "osdi $pdk/asap7/models/osdi/bsimcmg.osdi"
close $init

proc run_ngspice {deck_name deck_text} {
    global work
    set deck [file join $work $deck_name.sp]
    set log [file join $work $deck_name.log]
    set handle [open $deck w]
    puts $handle $deck_text
    close $handle
    puts "lane: running $deck_name"
    set started [clock milliseconds]
    set status [catch {exec ngspice -b -o $log $deck 2>@1} result]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        fail "ngspice failed on $deck_name: $result (log $log)"
    }
    set text [lane::check_log $log]
    puts "lane: $deck_name done in [format %.0f $seconds] s"
    return $text
}

proc pwl_line {name node points} {
    set text "$name $node 0 PWL("
    set count 0
    foreach {t v} $points {
        if {$count % 6 == 0} {
            append text "\n+ "
        }
        append text [format "%.4e %.5f " $t $v]
        incr count
    }
    append text ")"
    return $text
}

proc includes {} {
    global header netlist options root
    set text ".include $header\n.include $netlist\n"
    append text ".include [dict get $options -sub_adc]\n"
    foreach part {rx_channel rx_package rx_aggressor} {
        append text ".include [file join $root channel $part.spice]\n"
    }
    return $text
}

# choose peaking code and sampling phase from the front end's pulse response
proc pulse_run {} {
    global ui vdd
    set level [lindex [stimulus::pam4_levels] 3]
    set start 400e-12
    set stop 2.6e-9
    set points [list 0 0 $start 0]
    set edge [expr {25e-12 / 0.6}]
    lappend points [expr {$start + $edge}] $level \
        [expr {$start + $ui}] $level [expr {$start + $ui + $edge}] 0 $stop 0
    set half {}
    foreach {t v} $points {
        lappend half $t [expr {$v / 2.0}]
    }
    set negative {}
    foreach {t v} $half {
        lappend negative $t [expr {-$v}]
    }

    set deck "front-end pulse response\n[includes]"
    append deck "[pwl_line vtiap tiap $half]\n[pwl_line vtian tian $negative]\n"
    append deck {
* source and channel
rtiap tiap txp 50
rtian tian txn 50
xchannel txp txn padp padn rx_channel
cpadp padp 0 {cpad}
cpadn padn 0 {cpad}
vsupply vdd 0 {vdd}

* front end with two slices tracking and two holding
iref 0 iref {20u/rfac}
vpeak0 peak0 0 0
vpeak1 peak1 0 0
xterm padp padn vdd 0 rx_term
xctle padp padn ctlep ctlen peak0 peak1 ictle vdd 0 rx_ctle
cctlep ctlep 0 {2f*cfac}
cctlen ctlen 0 {2f*cfac}
xbuffer ctlep ctlen bufp bufn ibuf vdd 0 rx_cml_buffer
cbufp bufp 0 {8f*cfac}
cbufn bufn 0 {8f*cfac}
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias
xadc0 bufp bufn vdd 0 0 vcm ilad0 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+ c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11 c0_12 c0_13 c0_14 c0_15 vdd 0 rx_sub_adc
xadc1 bufp bufn vdd 0 0 vcm ilad1 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+ c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 c1_12 c1_13 c1_14 c1_15 vdd 0 rx_sub_adc
xhold2 bufp bufn 0 vdd hold2p hold2n vdd 0 rx_track_hold
xhold3 bufp bufn 0 vdd hold3p hold3n vdd 0 rx_track_hold
ciladx ilad2 0 1f
cilady ilad3 0 1f

* clock buffer delay, phase to T/H gate
vph phs 0 pulse(0 {vdd} 100p 25p 25p 225p 500p)
rph phs ph 50
xclock ph ck ckb ckc vdd 0 rx_clock_buffer
xclockload 0 0 ck ckb loadp loadn vdd 0 rx_track_hold
cck ck 0 {8f*cfac*wire}
cckb ckb 0 {8f*cfac*wire}
cckc ckc 0 {8f*cfac*wire}

.save v(xadc0.holdp) v(xadc0.holdn) v(ph) v(ck)
.tran 2p 2.6n
.control
}
    append deck "let codes = vector(4)\n"
    foreach code {0 1 2 3} {
        append deck "alter vpeak0 dc = [expr {($code & 1) ? $vdd : 0}]\n"
        append deck "alter vpeak1 dc = [expr {($code & 2) ? $vdd : 0}]\n"
        append deck "run\n"
        if {$code == 0} {
            append deck "meas tran ck_delay trig v(ph) val=[expr {$vdd / 2.0}] fall=2 targ v(ck) val=[expr {$vdd / 2.0}] fall=2\n"
        }
        append deck "let hold = v(xadc0.holdp) - v(xadc0.holdn)\n"
        append deck "linearize hold\n"
        append deck "set wr_singlescale\nset wr_vecnames\n"
        append deck "wrdata pulse$code.txt hold\n"
    }
    append deck "print ck_delay\necho lane-run-complete\n.endc\n.end\n"
    set deck [string map [list "{cpad}" "[corners::pad_capacitance]"] $deck]
    set log [run_ngspice pulse $deck]
    set ck_delay [lane::logged_value $log ck_delay]

    # pick the code and phase with the widest outer eye
    set inner [lindex [stimulus::pam4_levels] 2]
    set ratio [expr {1.0 - $inner / $level}]
    set best {}
    foreach code {0 1 2 3} {
        set table [lane::read_table [file join $::work pulse$code.txt] {hold}]
        set rows [dict get $table rows]
        set baseline [lane::value_at $table hold [expr {$start - 10e-12}]]
        set peak_time $start
        set peak_value -1
        foreach row $rows {
            set v [expr {[lindex $row 1] - $baseline}]
            if {$v > $peak_value} {
                set peak_value $v
                set peak_time [lindex $row 0]
            }
        }
        for {set offset -50e-12} {$offset <= 50e-12} {set offset [expr {$offset + 5e-12}]} {
            set t0 [expr {$peak_time + $offset}]
            set h0 [expr {[lane::value_at $table hold $t0] - $baseline}]
            set isi 0.0
            foreach k {-2 -1 1 2 3 4 5 6 7 8} {
                set t [expr {$t0 + $k * $ui}]
                if {$t < [lindex $rows 0 0] || $t > [lindex $rows end 0]} {
                    continue
                }
                set isi [expr {$isi + abs([lane::value_at $table hold $t] - $baseline)}]
            }
            set opening [expr {$ratio * $h0 - 2.0 * $isi}]
            if {$best eq {} || $opening > [dict get $best opening]} {
                set best [dict create code $code opening $opening h0 $h0 isi $isi \
                    time [expr {$t0 - $start}]]
            }
        }
    }
    dict set best ck_delay $ck_delay
    puts [format "lane: pulse: code %d, cursor %.1f mV, sum |h_k/h0| %.3f, at %.1f ps, clock delay %.1f ps" \
        [dict get $best code] [expr {[dict get $best h0] * 1e3}] \
        [expr {[dict get $best isi] / [dict get $best h0]}] \
        [expr {[dict get $best time] * 1e12}] [expr {$ck_delay * 1e12}]]
    return $best
}

# codes and phase
if {[dict get $options -peak] eq "auto" || [dict get $options -phase] eq "auto"} {
    set chosen [pulse_run]
    set peak [dict get $chosen code]
    set cursor_time [expr {[dict get $chosen time] - [dict get $chosen ck_delay]}]
} else {
    set peak [dict get $options -peak]
    set cursor_time [expr {[dict get $options -phase] * 1e-12}]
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

# static codes: trims nominal, peaking as chosen
set ties {}
foreach adc {0 1 2 3} {
    foreach bit {0 1 2 3 4 5} {
        lappend ties "ofs${adc}_$bit" 0
    }
    foreach bit {0 1 2 3 4 5 6} {
        lappend ties "gain${adc}_$bit" [expr {$bit == 6}]
    }
}
lappend ties peak0 [expr {$peak & 1}] peak1 [expr {($peak >> 1) & 1}]

set deck "Seaglass-rx lane at $corner\n[includes]\n.include [dict get $options -lane]\n"
append deck "\n* TIA, 2 x 50 ohm\nvtiap tiap 0 PWL($pwl_p)\nvtian tian 0 PWL($pwl_n)\n"
append deck {rtiap tiap txp 50
rtian tian txn 50

* channel and pads
xchannel txp txn padp padn rx_channel
cpadp padp 0 {cpad}
cpadn padn 0 {cpad}

* rail with package and DSP aggressor
vsupply vext 0 {vdd}
xpackage vext vdd_die 0 rx_package
vword words 0 pulse(0 {vdd} 0 25p 25p 975p 2n)
rword words word 50
xaggressor word vdd_die 0 rx_aggressor mult={mult}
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
append deck "\n* static codes\n"
foreach {name level} $ties {
    append deck "v$name $name 0 [expr {$level ? "\{vdd\}" : 0}]\n"
}
append deck "\n* lane, codes loaded by the capture flops\nxlane padp padn ph0 ph1 ph2 ph3 iref peak0 peak1\n"
foreach adc {0 1 2 3} {
    append deck "+ ofs${adc}_0 ofs${adc}_1 ofs${adc}_2 ofs${adc}_3 ofs${adc}_4 ofs${adc}_5"
    append deck " gain${adc}_0 gain${adc}_1 gain${adc}_2 gain${adc}_3 gain${adc}_4 gain${adc}_5 gain${adc}_6\n"
}
set saves {v(vdd_die)}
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
append deck "\n.save [join $saves { }] i(vip)\n"
append deck [format ".tran %.3e %.4e 0 2p\n" $record_step $stop]
append deck ".control\nrun\n"
append deck "let power = v(vdd_ip) * i(vip)\n"
append deck [format "meas tran ip_energy integ power from=%.4e to=%.4e\n" $window_start $window_stop]
append deck [format "meas tran rail_ripple pp v(vdd_die) from=%.4e to=%.4e\n" $window_start $window_stop]
append deck "print ip_energy rail_ripple\n"
append deck "linearize [join $saves { }]\n"
append deck "set wr_singlescale\nset wr_vecnames\n"
append deck "wrdata lane.txt [join $saves { }]\n"
append deck "echo lane-run-complete\n.endc\n.end\n"
set deck [string map [list "{cpad}" [corners::pad_capacitance] \
    "{mult}" [dict get $corners::aggressor_multiplier $corner]] $deck]

set started [clock milliseconds]
set log [run_ngspice lane $deck]
set cpu_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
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
        fail "no comparator strobe for slice $adc between [format %.3e $sample] and [format %.3e $capture]"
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
set bit_count [expr {2 * [llength $decided]}]

# figures
puts "lane: [llength $decided] symbols decided, latency $lag symbols, lane run [format %.0f $cpu_seconds] s"
puts "lane: eyes [join [lmap x $openings {format %.1f [expr {$x * 1e3}]}] {, }] mV"
puts "errors = $errors"
puts "bits = $bit_count"
puts [format "eye_min_mv = %.2f" [expr {[lane::smallest $openings] * 1e3}]]
puts [format "energy_pj_per_bit = %.4f" [expr {$energy / $bit_count * 1e12}]]
puts [format "ripple_mvpp = %.2f" [expr {$ripple * 1e3}]]
puts "errors_capture_early = $errors_early"
puts "errors_capture_late = $errors_late"
puts "peaking_code = $peak"
puts [format "lane_run_seconds = %.0f" $cpu_seconds]
