# Front-end pulse response

source [file join [file dirname [info script]] mismatch.tcl]

namespace eval pulse {
    variable ui 125e-12
    variable start 400e-12
    variable stop 2.2e-9

    # logical paths in rx_lane of the deck's own instances
    variable paths {xterm xterm xctle xctle xbuffer xbuffer xbias xbias xadc0 xadc0 xadc1 xadc1
        xhold2 xadc2.xhold xhold3 xadc3.xhold xclock xclock0 xclockload xadc0.xhold}
}

# one symbol at the outer level through channel, front end and a tracking T/H, at one peaking code
proc pulse::deck {settings pad_capacitance seed code} {
    variable ui
    variable paths
    variable start
    variable stop
    set root $bench::root
    set vdd [dict get $settings vdd]
    set level [lindex [stimulus::pam4_levels] 3]
    set edge [expr {25e-12 / 0.6}]
    set points [list 0 0 [expr {$start - $edge / 2.0}] 0 [expr {$start + $edge / 2.0}] $level \
        [expr {$start + $ui - $edge / 2.0}] $level [expr {$start + $ui + $edge / 2.0}] 0 $stop 0]
    set positive {}
    set negative {}
    foreach {t v} $points {
        lappend positive $t [expr {$v / 2.0}]
        lappend negative $t [expr {-$v / 2.0}]
    }

    set text "front-end pulse response\n"
    append text [bench::includes [list [dict get $settings header] [dict get $settings netlist] \
        [file join $root spice rx_sub_adc.spice] [file join $root channel rx_channel.spice]]]
    append text "[bench::pwl_line vtiap tiap $positive]\n[bench::pwl_line vtian tian $negative]\n"
    append text {
* source and channel
rtiap tiap txp 50
rtian tian txn 50
xchannel txp txn padp padn rx_channel
cpadp padp 0 PAD
cpadn padn 0 PAD
vsupply vdd 0 {vdd}

* front end, two slices tracking and two holding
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
xadc0 bufp bufn vdd 0 0 vcm ilad0
+ TRIMS
+ c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11 c0_12 c0_13 c0_14 c0_15 vdd 0 rx_sub_adc
xadc1 bufp bufn vdd 0 0 vcm ilad1
+ TRIMS
+ c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 c1_12 c1_13 c1_14 c1_15 vdd 0 rx_sub_adc
xhold2 bufp bufn 0 vdd hold2p hold2n vdd 0 rx_track_hold
xhold3 bufp bufn 0 vdd hold3p hold3n vdd 0 rx_track_hold
chold2p hold2p 0 {6f*cfac*wire}
chold2n hold2n 0 {6f*cfac*wire}
chold3p hold3p 0 {6f*cfac*wire}
chold3n hold3n 0 {6f*cfac*wire}
cilad2 ilad2 0 {2f*cfac}
cilad3 ilad3 0 {2f*cfac}

* clock buffer delay from phase to T/H gate
vph phs 0 pulse(0 {vdd} 100p 25p 25p 225p 500p)
rph phs ph 50
xclock ph ck ckb ckc vdd 0 rx_clock_buffer
xclockload 0 0 ck ckb loadp loadn vdd 0 rx_track_hold
cck ck 0 {8f*cfac*wire}
cckb ckb 0 {8f*cfac*wire}
cckc ckc 0 {8f*cfac*wire}

.save v(xadc0.holdp) v(xadc0.holdn) v(ph) v(ck)
.options klu
.tran 2p STOP
.control
set wr_singlescale
set wr_vecnames
}
    set half [expr {$vdd / 2.0}]
    append text "run\n"
    append text "meas tran ck_delay trig v(ph) val=$half fall=2 targ v(ck) val=$half fall=2\n"
    append text "let hold = v(xadc0.holdp) - v(xadc0.holdn)\n"
    append text "linearize hold\n"
    append text "wrdata pulse$code.txt hold\n"
    append text "print ck_delay\necho lane-run-complete\n.endc\n.end\n"
    set text [string map [list PAD [format %.4e $pad_capacitance] STOP [format %.4e $stop] \
        TRIMS [bench::trim_nets 0 64 vdd 0] PEAK0 [expr {($code & 1) ? $vdd : 0}] \
        PEAK1 [expr {($code & 2) ? $vdd : 0}]] $text]
    if {$seed eq ""} {
        return $text
    }
    set files [list [dict get $settings netlist] [file join $root spice rx_sub_adc.spice]]
    return [mismatch::apply $text $files $paths $seed]
}

# cursor, residual ISI and peak of one recorded pulse, at the phase with the widest outer eye
proc pulse::measure {path} {
    variable ui
    variable start
    set levels [stimulus::pam4_levels]
    set ratio [expr {1.0 - [lindex $levels 2] / [lindex $levels 3]}]
    set table [lane::read_table $path {hold}]
    set rows [dict get $table rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set baseline [lane::value_at $table hold [expr {$start - 30e-12}]]

    # find the peak, which must outweigh the deepest dip
    set peak_time $start
    set peak_value {}
    set dip 0.0
    foreach row $rows {
        set v [expr {[lindex $row 1] - $baseline}]
        if {$peak_value eq {} || $v > $peak_value} {
            set peak_value $v
            set peak_time [lindex $row 0]
        }
        set dip [expr {min($dip, $v)}]
    }
    if {$peak_value <= 0 || -$dip > $peak_value} {
        error "pulse: no positive response in $path"
    }

    # search the phase around it for the widest outer eye that still holds 10 ps either side
    set best {}
    for {set offset -60e-12} {$offset <= 60e-12} {set offset [expr {$offset + 5e-12}]} {
        set t0 [expr {$peak_time + $offset}]
        set worst {}
        foreach skew {-10e-12 0 10e-12} {
            set figures [cursor_and_isi $table $baseline [expr {$t0 + $skew}] $first $last]
            set opening [expr {$ratio * [lindex $figures 0] - 2.0 * [lindex $figures 1]}]
            if {$worst eq {} || $opening < $worst} {
                set worst $opening
            }
        }
        lassign [cursor_and_isi $table $baseline $t0 $first $last] h0 isi
        if {$best eq {} || $worst > [dict get $best opening]} {
            set best [dict create opening $worst cursor $h0 isi $isi \
                time [expr {$t0 - $start}] peak [expr {$h0 + $isi}]]
        }
    }
    return $best
}

# cursor and summed residual ISI at one sampling time
proc pulse::cursor_and_isi {table baseline t0 first last} {
    variable ui
    set h0 [expr {[lane::value_at $table hold $t0] - $baseline}]
    set isi 0.0
    foreach k {-2 -1 1 2 3 4 5 6 7 8 9 10} {
        set t [expr {$t0 + $k * $ui}]
        if {$t < $first || $t > $last} {
            error "pulse: the record ends before the cursor's tap $k"
        }
        set isi [expr {$isi + abs([lane::value_at $table hold $t] - $baseline)}]
    }
    return [list $h0 $isi]
}

# all four peaking codes, one deck each side by side; the best code has the widest outer eye
proc pulse::run {settings pad_capacitance {seed ""}} {
    set decks {}
    foreach code {0 1 2 3} {
        lappend decks pulse$code [deck $settings $pad_capacitance $seed $code]
    }
    set results [bench::try_ngspice_batch $decks]
    foreach code {0 1 2 3} {
        lassign [dict get $results pulse$code] ok log
        if {!$ok} {
            puts stderr $log
            exit 1
        }
    }

    # the clock delay is the same deck at every code
    set log [lindex [dict get $results pulse0] 1]
    return [measure_all $bench::work [lane::logged_value $log ck_delay]]
}

# figures of the four records pulse0.txt to pulse3.txt in a folder, and the best code
proc pulse::measure_all {folder ck_delay} {
    set result [dict create ck_delay $ck_delay]
    set best_code {}
    foreach code {0 1 2 3} {
        set figures [measure [file join $folder pulse$code.txt]]
        dict set result code$code $figures
        if {$best_code eq {} || [dict get $figures opening] > [dict get $result code$best_code opening]} {
            set best_code $code
        }
    }
    dict set result code $best_code
    return $result
}

# Write the four pulse records of a model parameter file as tables pulse0.txt to pulse3.txt
# in a folder, and return the clock delay that the file holds
proc pulse::records_to_tables {params folder} {
    if {![file readable $params]} {
        error "pulse: no parameter file $params"
    }
    set handle [open $params r]
    set lines [split [read $handle] \n]
    close $handle
    set step {}
    set clock_delay {}
    set found [dict create]
    foreach line $lines {
        switch -- [lindex $line 0] {
            pulse_step {
                set step [lindex $line 1]
            }
            clock_delay {
                set clock_delay [lindex $line 1]
            }
            pulse {
                lassign $line - code count
                set values [lrange $line 3 end]
                if {![string is integer -strict $count] || [llength $values] != $count || $count < 2} {
                    error "pulse: record $code in $params holds [llength $values] values, not $count"
                }
                foreach value $values {
                    if {![string is double -strict $value]} {
                        error "pulse: record $code in $params holds $value"
                    }
                }
                dict set found $code $values
            }
        }
    }
    if {![string is double -strict $step] || $step <= 0} {
        error "pulse: no pulse step in $params"
    }
    if {![string is double -strict $clock_delay]} {
        error "pulse: no clock delay in $params"
    }
    foreach code {0 1 2 3} {
        if {![dict exists $found $code]} {
            error "pulse: no record for code $code in $params"
        }
    }
    foreach code {0 1 2 3} {
        set handle [open [file join $folder pulse$code.txt] w]
        puts $handle "time hold"
        set index 0
        foreach value [dict get $found $code] {
            puts $handle [format "%.6e %s" [expr {$index * $step}] $value]
            incr index
        }
        close $handle
    }
    return $clock_delay
}
