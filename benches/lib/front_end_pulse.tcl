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

    # two slices tracking on comparator stand-ins
    set standin [file join [dict get $settings work] rx_slice_load.spice]
    set handle [open $standin w]
    puts $handle [standin_text]
    close $handle

    set text "front-end pulse response\n"
    append text [bench::includes [list [dict get $settings header] [dict get $settings netlist] \
        [file join $root spice rx_sub_adc.spice] $standin [file join $root channel rx_channel.spice]]]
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
xadc0 bufp bufn vdd 0 vdd 0 rx_slice_load
xadc1 bufp bufn vdd 0 vdd 0 rx_slice_load
cilad0 ilad0 0 {2f*cfac}
cilad1 ilad1 0 {2f*cfac}
xhold2 bufp bufn 0 vdd 0 hold2p hold2n vdd 0 rx_track_hold
xhold3 bufp bufn 0 vdd 0 hold3p hold3n vdd 0 rx_track_hold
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
xclockload 0 0 ck ckb 0 loadp loadn vdd 0 rx_track_hold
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
        PEAK0 [expr {($code & 1) ? $vdd : 0}] PEAK1 [expr {($code & 2) ? $vdd : 0}]] $text]
    if {$seed eq ""} {
        return $text
    }
    set files [list [dict get $settings netlist] [file join $root spice rx_sub_adc.spice] $standin]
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

namespace eval pulse {
    # Symbols of the clocked deck: full-swing steps both ways, isolated outer and inner
    # pulses and runs long enough for the tap at 3 UI to show against a settled level.
    variable clocked_symbols {0 0 0 0 3 3 3 3 0 0 0 3 0 0 0 0 3 3 3 0 3 3 3 3 1 1 2 1 1 0 3 0 2 2 2 1}
    variable clocked_start 100e-12
    variable clocked_step 2e-12
}

# Comparator stand-in: the input devices in their reset state, channels joined on the
# reset node, with the neutralising capacitors and the input wiring
proc pulse::standin_text {} {
    set text "* comparator input devices in reset\n"
    append text ".subckt rx_comparator_load inp inn vdd vss\n"
    append text "NM11 reset inn reset vdd pmos_lvt l=20n nfin=32 nf=8 m=1\n"
    append text "NM12 reset inp reset vdd pmos_lvt l=20n nfin=32 nf=8 m=1\n"
    append text "NM15 reset inn reset vss nmos_lvt l=20n nfin=32 nf=12 m=1\n"
    append text "NM16 reset inp reset vss nmos_lvt l=20n nfin=32 nf=12 m=1\n"
    append text "C2 reset inn {8f*cfac}\nC3 reset inp {8f*cfac}\n"
    append text "NM24 reset reset vdd vdd pmos_lvt l=20n nfin=2 nf=1 m=1\n"
    append text "NM25 reset reset vss vss nmos_lvt l=20n nfin=2 nf=1 m=1\n"
    append text "C6 inp vss {0.15f*cfac*wire}\nC7 inn vss {0.15f*cfac*wire}\n"
    append text "* wiring of the four nodes that reset joins\nC14 reset vss {0.6f*cfac}\n.ends\n\n"

    # one slice: T/H, hold wiring and fifteen stand-ins
    append text "* T/H with fifteen comparator stand-ins\n"
    append text ".subckt rx_slice_load inp inn ck ckb vdd vss\n"
    append text "xhold inp inn ck ckb vss holdp holdn vdd vss rx_track_hold\n"
    append text "cholp holdp vss {6f*cfac*wire}\ncholn holdn vss {6f*cfac*wire}\n"
    for {set j 1} {$j <= 15} {incr j} {
        append text "xcomp$j holdp holdn vdd vss rx_comparator_load\n"
    }
    append text ".ends\n"
    return $text
}

# Clocked slice: the T/H and one rx_comparator of the schematic netlist with every element at
# m=15, its references on vcm, clocked by ckc as the fifteen are
proc pulse::clocked_standin_text {netlist} {
    set handle [open $netlist r]
    set source [read $handle]
    close $handle
    set first [string first ".subckt rx_comparator " $source]
    if {$first < 0} {
        error "pulse: no rx_comparator in $netlist"
    }
    set last [string first "\n.ends" $source $first]
    if {$last < 0} {
        error "pulse: rx_comparator in $netlist has no .ends"
    }
    set header [string range $source $first [expr {[string first "\n" $source $first] - 1}]]
    set body [string range $source [expr {[string first "\n" $source $first] + 1}] [expr {$last - 1}]]

    # scale each element by fifteen
    set text "[string map {"rx_comparator " "rx_comparator_x15 "} $header]\n"
    foreach line [split $body \n] {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regsub { m=1$} $line { m=15} line]} {
            error "pulse: comparator element without m=1: $line"
        }
        append text "$line\n"
    }
    append text ".ends\n\n"

    # one slice
    append text ".subckt rx_slice_clocked inp inn ck ckb ckr ckc vcm vdd vss\n"
    append text "xhold inp inn ck ckb ckr holdp holdn vdd vss rx_track_hold\n"
    append text "cholp holdp vss {6f*cfac*wire}\ncholn holdn vss {6f*cfac*wire}\n"
    append text "xcomp8 holdp holdn vcm vcm ckc codep coden vdd vss rx_comparator_x15\n"
    append text ".ends\n"
    return $text
}

# bench phase of slice k falls at sample_base + k UI, every 4 UI
proc pulse::clocked_base {cursor_time} {
    variable ui
    variable clocked_start
    set base [expr {$clocked_start + $cursor_time}]
    while {$base < 300e-12} {
        set base [expr {$base + 4 * $ui}]
    }
    return $base
}

# Clocked front end as the lane has it: channel from the TIA, the die rail with the package
# and the aggressor, four T/Hs on their own clock buffers, loaded by the lane's own sub-ADCs
# (load real) or by the stand-ins (load standin), at one peaking code
proc pulse::clocked_deck {settings pad_capacitance seed code cursor_time load} {
    variable ui
    variable clocked_symbols
    variable clocked_start
    variable clocked_step
    set root $bench::root
    set work [dict get $settings work]
    set vdd [dict get $settings vdd]
    set corner [dict get $settings corner]
    if {![dict exists $corners::aggressor_multiplier $corner]} {
        error "pulse: no aggressor multiplier for corner $corner"
    }
    if {$load ni {real standin}} {
        error "pulse: load must be real or standin, not $load"
    }
    set sample_base [clocked_base $cursor_time]
    set count [llength $clocked_symbols]
    set stop [expr {$clocked_start + ($count + 1) * $ui}]
    lassign [stimulus::pwl_pair $clocked_symbols $ui 25e-12 $clocked_start 0.0] pwl_p pwl_n
    set peak_pins [list [expr {($code & 1) ? "vdd_ip" : "0"}] [expr {($code & 2) ? "vdd_ip" : "0"}]]
    set files [list [dict get $settings netlist] [file join $root spice rx_sub_adc.spice] \
        [file join $root spice rx_lane.spice]]

    set deck "clocked front end, $load load, peaking code $code\n"
    append deck [bench::includes [concat [list [dict get $settings header]] $files \
        [list [file join $root channel rx_channel.spice] [file join $root channel rx_package.spice] \
        [file join $root channel rx_aggressor.spice]]]]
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
iref 0 iref {20u/rfac}
}

    # phases high at t = 0, so the operating point finds the T/Hs tracking
    append deck "\n* sampling phases through 50 ohm\n"
    foreach k {0 1 2 3} {
        set fall [expr {$sample_base + $k * $ui - 12.5e-12}]
        append deck [format "vph%d phs%d 0 pulse({vdd} 0 %.4e 25p 25p 225p 500p)\n" $k $k $fall]
        append deck "rph$k phs$k ph$k 50\n"
    }

    # nets of the slices, inside the lane instance or at the top
    set prefix [expr {$load eq "real" ? "xlane." : ""}]
    set saves {v(vdd_die)}
    foreach k {0 1 2 3} {
        lappend saves v(ph$k) v(${prefix}ck$k) v(${prefix}ckc$k) v(${prefix}xadc$k.holdp) v(${prefix}xadc$k.holdn)
    }
    if {$load eq "real"} {
        # the lane's own cells, trims at nominal
        set trims [bench::trim_nets 0 64 vdd_ip 0]
        set instance "xlane padp padn ph0 ph1 ph2 ph3 iref $peak_pins\n"
        foreach k {0 1 2 3} {
            append instance "+ $trims\n"
        }
        foreach k {0 1 2 3} {
            append instance "+ [join [lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat code${k}_$j}]]\n"
        }
        append instance "+ vdd_ip 0 rx_lane"
        lassign [mismatch::uniquify $files [list $instance ""] $seed] definitions top_lines
        append deck "\n* lane cells with the seed's mismatch\n$definitions\n$top_lines\n"
        foreach k {0 1 2 3} {
            for {set j 1} {$j <= 15} {incr j} {
                append deck "cflop${k}_$j code${k}_$j 0 {0.6f*cfac}\n"
            }
        }
    } else {
        # front end and slices of stand-ins
        set standin [file join $work rx_slice_clocked.spice]
        set handle [open $standin w]
        puts $handle [clocked_standin_text [dict get $settings netlist]]
        close $handle
        lappend files $standin
        append deck ".include $standin\n"
        append deck "\n* front end\n"
        append deck "xterm padp padn vdd_ip 0 rx_term\n"
        append deck "xctle padp padn ctlep ctlen [lindex $peak_pins 0] [lindex $peak_pins 1] ictle vdd_ip 0 rx_ctle\n"
        append deck "cctlep ctlep 0 {2f*cfac}\ncctlen ctlen 0 {2f*cfac}\n"
        append deck "xbuffer ctlep ctlen bufp bufn ibuf vdd_ip 0 rx_cml_buffer\n"
        append deck "cbufp bufp 0 {8f*cfac}\ncbufn bufn 0 {8f*cfac}\n"
        append deck "xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd_ip 0 rx_bias\n"
        foreach node {ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm} {
            append deck "c$node $node 0 {2f*cfac}\n"
        }
        set paths [dict create xterm xterm xctle xctle xbuffer xbuffer xbias xbias]
        foreach k {0 1 2 3} {
            append deck "\n* slice $k\n"
            append deck "xclock$k ph$k ck$k ckb$k ckc$k vdd_ip 0 rx_clock_buffer\n"
            append deck "cck$k ck$k 0 {8f*cfac*wire}\ncckb$k ckb$k 0 {8f*cfac*wire}\ncckc$k ckc$k 0 {8f*cfac*wire}\n"
            append deck "xadc$k bufp bufn ck$k ckb$k ck[expr {($k + 3) % 4}] ckc$k vcm vdd_ip 0 rx_slice_clocked\n"
            dict set paths xclock$k xclock$k
            dict set paths xadc$k xadc$k
        }
    }

    # Hold the latch outputs low through the operating point, as the lane deck does. At
    # ff_cold with the T/H reset, source stepping otherwise leaves a state that stops the
    # transient within 15 ps.
    if {$load eq "real"} {
        set held [concat {*}[lmap k {0 1 2 3} {lmap j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat "v(code${k}_$j)=0"}}]]
    } else {
        set held [lmap k {0 1 2 3} {string cat "v(xadc$k.codep)=0"}]
    }
    append deck "\n.ic [join $held { }]\n"
    append deck "\n.save [join $saves { }]\n"
    append deck ".options klu\n"
    append deck [format ".tran %.3e %.4e 0 3p\n" $clocked_step $stop]
    append deck ".control\nrun\nlinearize [join $saves { }]\n"
    append deck "set wr_singlescale\nset wr_vecnames\nwrdata clocked_$load$code.txt [join $saves { }]\n"
    append deck "echo lane-run-complete\n.endc\n.end\n"
    set deck [string map [list PAD [format %.4e $pad_capacitance] \
        MULT [dict get $corners::aggressor_multiplier $corner]] $deck]
    if {$load eq "standin"} {
        set deck [mismatch::apply $deck $files $paths $seed]
    }
    return $deck
}

# Held value of every sample in a clocked table, read 2 ps ahead of its own slice's strobe
# as the lane reads them. Returns a list of {symbol held} pairs, the symbol index being
# that of the main cursor.
proc pulse::clocked_held {path load cursor_time vdd} {
    variable ui
    variable clocked_start
    variable clocked_symbols
    set prefix [expr {$load eq "real" ? "xlane." : ""}]
    set columns {}
    foreach k {0 1 2 3} {
        lappend columns v(${prefix}ckc$k) v(${prefix}xadc$k.holdp) v(${prefix}xadc$k.holdn)
    }
    set table [lane::read_table $path $columns]
    set stop [lindex [dict get $table rows] end 0]
    set sample_base [clocked_base $cursor_time]
    set first_symbol [expr {int(round(($sample_base - $clocked_start - $cursor_time) / $ui))}]
    foreach k {0 1 2 3} {
        set strobes($k) [lane::rising_edges $table v(${prefix}ckc$k) [expr {$vdd / 2.0}]]
    }

    # each sample up to the last strobe in the run
    set held {}
    for {set n 0} {1} {incr n} {
        set k [expr {$n % 4}]
        set sample [expr {$sample_base + $n * $ui}]
        set strobe {}
        foreach edge $strobes($k) {
            if {$edge > $sample} {
                set strobe $edge
                break
            }
        }
        if {$strobe eq {} || $strobe > $stop - 5e-12} {
            break
        }
        if {$strobe > $sample + 2 * $ui} {
            error "pulse: slice $k has no strobe within 2 UI of its sample at [format %.4e $sample] in $path"
        }
        set t [expr {$strobe - 2e-12}]
        set value [expr {[lane::value_at $table v(${prefix}xadc$k.holdp) $t] - [lane::value_at $table v(${prefix}xadc$k.holdn) $t]}]
        lappend held [list [expr {$first_symbol + $n}] $value]
    }
    if {[llength $held] < 16} {
        error "pulse: only [llength $held] held values in $path"
    }
    return $held
}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc pulse::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            error "pulse: the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# value of a record at a time, linear between points and zero outside
proc pulse::record_at {record step time} {
    set position [expr {$time / $step}]
    if {$position < 0 || $position > [llength $record] - 1} {
        return 0.0
    }
    set index [expr {int($position)}]
    if {$index >= [llength $record] - 1} {
        return [lindex $record end]
    }
    set fraction [expr {$position - $index}]
    return [expr {[lindex $record $index] + ([lindex $record [expr {$index + 1}]] - [lindex $record $index]) * $fraction}]
}

# Transfer input that gives a held value, from the transfer's {u y ...} points, which must
# rise where they reach the value
proc pulse::transfer_input {points value} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "pulse: the transfer holds [llength $points] numbers, not pairs"
    }
    set previous {}
    set input {}
    foreach {u y} $points {
        if {![string is double -strict $u] || ![string is double -strict $y]} {
            error "pulse: the transfer holds '$u $y'"
        }
        if {$previous ne {}} {
            lassign $previous u0 y0
            if {$u <= $u0} {
                error "pulse: the transfer's u does not rise at $u"
            }
            if {$value >= min($y0, $y) && $value <= max($y0, $y)} {
                if {$y <= $y0} {
                    error "pulse: the transfer does not rise at u = $u"
                }
                if {$input eq {}} {
                    set input [expr {$u0 + ($u - $u0) * ($value - $y0) / ($y - $y0)}]
                }
            }
        }
        set previous [list $u $y]
    }
    if {$input eq {}} {
        error "pulse: held value $value lies outside the transfer"
    }
    return $input
}

# Fit the clocked terms to held values: at each sampling shift on a 1 ps grid,
#   y(n) = T(gain u(n) + memory3 y(n-3) + memory4 y(n-4) + slew d(n)|d(n)| + offset),
# u(n) the static record summed over the symbols at record time sample + shift, d(n) the
# step into symbol n over the outer level, T the transfer (none where transfer is empty).
# The shift with the least residual is kept.
proc pulse::fit_clocked {record step levels symbols held sample {transfer {}} {reach 40e-12}} {
    variable ui
    set outer [lindex $levels 3]
    if {[llength $record] < 2 || $step <= 0} {
        error "pulse: the static record is empty"
    }
    foreach pair $held {
        lassign $pair symbol value
        if {![string is integer -strict $symbol] || ![string is double -strict $value]} {
            error "pulse: held value '$pair' is garbled"
        }
        set by_symbol($symbol) $value
        set target($symbol) [expr {$transfer eq {} ? $value : [transfer_input $transfer $value]}]
    }

    # level of a symbol index, zero differential before the stream
    set count [llength $symbols]
    set level_of {}
    for {set s 0} {$s < $count} {incr s} {
        lappend level_of [expr {[lindex $levels [lindex $symbols $s]] / $outer}]
    }

    # samples with the four earlier held values in the table
    set used {}
    foreach pair $held {
        set s [lindex $pair 0]
        if {[info exists by_symbol([expr {$s - 3}])] && [info exists by_symbol([expr {$s - 4}])] && $s >= 1 && $s < $count} {
            lappend used $s
        }
    }
    if {[llength $used] < 12} {
        error "pulse: only [llength $used] held values can be fitted"
    }

    set best {}
    set span [expr {int(round($reach / 1e-12))}]
    for {set shift -$span} {$shift <= $span} {incr shift} {
        set time [expr {$sample + $shift * 1e-12}]
        set rows {}
        foreach s $used {
            set u 0.0
            for {set k -2} {$k <= 12} {incr k} {
                set m [expr {$s - $k}]
                if {$m < 0 || $m >= $count} {
                    continue
                }
                set u [expr {$u + [lindex $level_of $m] * [record_at $record $step [expr {$time + $k * $ui}]]}]
            }
            set d [expr {[lindex $level_of $s] - [lindex $level_of [expr {$s - 1}]]}]
            lappend rows [list [list $u $by_symbol([expr {$s - 3}]) $by_symbol([expr {$s - 4}]) \
                [expr {$d * abs($d)}] 1.0] $target($s)]
        }

        # normal equations of the five terms
        set matrix [lrepeat 5 [lrepeat 5 0.0]]
        set vector [lrepeat 5 0.0]
        foreach row $rows {
            lassign $row x y
            for {set i 0} {$i < 5} {incr i} {
                lset vector $i [expr {[lindex $vector $i] + [lindex $x $i] * $y}]
                for {set j 0} {$j < 5} {incr j} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $x $i] * [lindex $x $j]}]
                }
            }
        }
        set terms [solve $matrix $vector]
        set squares 0.0
        foreach row $rows {
            lassign $row x y
            set fitted 0.0
            foreach a $x b $terms {
                set fitted [expr {$fitted + $a * $b}]
            }
            set squares [expr {$squares + ($y - $fitted) ** 2}]
        }
        set rms [expr {sqrt($squares / [llength $rows])}]
        if {$best eq {} || $rms < [dict get $best rms]} {
            lassign $terms gain memory3 memory4 slew offset
            set best [dict create shift [expr {$shift * 1e-12}] gain $gain memory3 $memory3 \
                memory4 $memory4 slew $slew offset $offset rms $rms count [llength $rows]]
        }
    }
    if {[dict get $best shift] <= -$reach + 0.5e-12 || [dict get $best shift] >= $reach - 0.5e-12} {
        error "pulse: the best sampling shift lies at the end of the search"
    }
    return $best
}

# Held values of two loads on the same symbols: the worst difference in volts and in parts
# of the first load's value, and each load's three eyes, after the first four samples
proc pulse::compare_loads {reference trial} {
    variable clocked_symbols
    foreach pair $trial {
        set trial_value([lindex $pair 0]) [lindex $pair 1]
    }
    set worst 0.0
    set worst_part 0.0
    set reference_samples {}
    set trial_samples {}
    foreach pair [lrange $reference 4 end] {
        lassign $pair symbol value
        if {![info exists trial_value($symbol)]} {
            error "pulse: symbol $symbol has no held value in the trial load"
        }
        set difference [expr {abs($trial_value($symbol) - $value)}]
        set worst [expr {max($worst, $difference)}]
        set worst_part [expr {max($worst_part, $difference / abs($value))}]
        lappend reference_samples [list [lindex $clocked_symbols $symbol] $value]
        lappend trial_samples [list [lindex $clocked_symbols $symbol] $trial_value($symbol)]
    }
    return [dict create worst $worst worst_part $worst_part \
        reference_eyes [lane::eye_openings $reference_samples] trial_eyes [lane::eye_openings $trial_samples]]
}

# Clocked decks on the stand-ins at every peaking code, side by side, each sampled where the
# static record of its code has its widest eye; returns each code's held values
proc pulse::clocked_run {settings pad_capacitance seed pulse_result} {
    set work [dict get $settings work]
    set vdd [dict get $settings vdd]
    set gate_delay [dict get $pulse_result ck_delay]
    set decks {}
    foreach code {0 1 2 3} {
        set cursor($code) [expr {[dict get $pulse_result code$code time] - $gate_delay}]
        lappend decks clocked$code [clocked_deck $settings $pad_capacitance $seed $code $cursor($code) standin]
    }
    set results [bench::try_ngspice_batch $decks]
    set held [dict create]
    foreach code {0 1 2 3} {
        lassign [dict get $results clocked$code] ok log
        if {!$ok} {
            error "pulse: $log"
        }
        dict set held $code [clocked_held [file join $work clocked_standin$code.txt] standin $cursor($code) $vdd]
    }
    return $held
}

# Clocked terms of every code, each against its own static record and through the transfer;
# returns the fits, each shift less the mean of the four, and the phase-to-sample delay,
# the gate delay of the static decks plus that mean
proc pulse::clocked_fits {pulse_result held records step transfer} {
    variable start
    variable clocked_symbols
    set gate_delay [dict get $pulse_result ck_delay]
    set fits [dict create]
    set shifts 0.0
    foreach code {0 1 2 3} {
        set fit [fit_clocked [lindex $records $code] $step [stimulus::pam4_levels] $clocked_symbols \
            [dict get $held $code] [expr {$start + [dict get $pulse_result code$code time]}] $transfer]
        dict set fits $code $fit
        set shifts [expr {$shifts + [dict get $fit shift]}]
        puts [format "pulse: clocked code %d, shift %.1f ps, gain %.4f, memory %.4f at 3 UI and %.4f at 4 UI, slew %.2f mV, offset %.2f mV, residual %.2f mV rms" \
            $code [expr {[dict get $fit shift] * 1e12}] [dict get $fit gain] [dict get $fit memory3] \
            [dict get $fit memory4] [expr {[dict get $fit slew] * 1e3}] [expr {[dict get $fit offset] * 1e3}] \
            [expr {[dict get $fit rms] * 1e3}]]
    }

    # The lane's phases are placed with the mean shift, so each record keeps what is left of its own.
    set mean [expr {$shifts / 4.0}]
    foreach code {0 1 2 3} {
        dict set fits $code shift [expr {[dict get $fits $code shift] - $mean}]
    }
    return [dict create fits $fits gate_delay $gate_delay sample_delay [expr {$gate_delay + $mean}]]
}
