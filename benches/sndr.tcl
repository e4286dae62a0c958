# Sub-ADC SNDR bench

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/sndr_measure.tcl
        benches/lib/mismatch.tcl benches/lib/model_runs.tcl benches/lib/receiver_model.tcl
        benches/lib/trim_decoder.tcl} {
    source [file join $root $part]
}

# One seed, because its block runs and training take about 530 CPU seconds against 370 for
# its own transient, and a second seed would take the corner to 30 CPU minutes. Each
# sub-ADC takes 16 samples after one warm-up sample, 8.9 ns of the four sub-ADCs.
# The source peaks at 185 mV differential, which the T/H's roll-off at 3.9 GHz brings to
# about 146 mV at the hold node at both slow corners, 14 mV under the 160 mV full scale to leave
# room for the residual offset and gain.

# options for design runs
set options [dict create -seeds alder -samples 16 -amplitude 0.185 -trims model]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "sndr: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
if {[dict get $options -trims] ni {model nominal}} {
    puts stderr "sndr: -trims is model or nominal, not [dict get $options -trims]"
    exit 2
}
set seeds [dict get $options -seeds]
foreach seed $seeds {
    if {[catch {mismatch::check_seed $seed} message]} {
        puts stderr "sndr: $message"
        exit 2
    }
}
set samples [dict get $options -samples]
set amplitude [dict get $options -amplitude]
set warmup 1
set fs 2e9
set ui 125e-12
set capture_delay 375e-12
set first_sample 400e-12
set record_step 5e-12
lassign [sndr::nearest_coherent 3.9e9 $fs $samples] cycles frequency

set settings [bench::setup sndr]
set started [clock milliseconds]
set work [dict get $settings work]
set vdd [dict get $settings vdd]
set corner [dict get $settings corner]

# Trim codes that the RTL found on the model for one seed, as {offset gain} for each
# sub-ADC, from block runs at the corner with that seed and training from the untrimmed state
proc seed_trims {settings seed source} {
    if {$source eq "nominal"} {
        return [lrepeat 4 {0 64}]
    }
    set work [dict get $settings work]
    set params [file join $work model_parameters_$seed.txt]
    if {[catch {
        model_runs::write $settings $seed $params
        set trained [receiver_model::train $params [file join $work training_$seed.txt]]
    } message]} {
        bench::fail $message
    }
    set codes [dict get $trained codes]
    return [lmap k {0 1 2 3} {list [dict get $codes offset$k] [dict get $codes gain$k]}]
}

# ladder lines of each sub-ADC from the RTL's own trim decoder
proc trim_patterns {trims} {
    if {[catch {trim_decoder::patterns $trims} patterns]} {
        bench::fail $patterns
    }
    return [lmap pair $trims {
        lmap line [dict get $patterns [join $pair ,]] {expr {$line ? "vdd" : "0"}}
    }]
}

# common mode of the T/H from the bias cell's replica
proc common_mode {settings seed} {
    set deck "T/H common mode from rx_bias\n"
    append deck [bench::includes [list [dict get $settings header] [dict get $settings netlist]]]
    append deck {
vsupply vdd 0 {vdd}
iref 0 iref {20u/rfac}
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias
cvcm vcm 0 {2f*cfac}
.control
op
print v(vcm)
echo lane-run-complete
.endc
.end
}
    set deck [mismatch::apply $deck [list [dict get $settings netlist]] {xbias xbias} $seed]
    set log [bench::run_ngspice common_mode_$seed $deck]
    if {![regexp -line {^\s*v\(vcm\)\s*=\s*([-+0-9.eE]+)} $log -> vcm]} {
        bench::fail "no common mode in the log of common_mode_$seed"
    }
    return $vcm
}

# four sub-ADCs with their clock buffers and bias, sine through 40 ohm a side
proc sndr_deck {settings seed vcm trims} {
    global root amplitude frequency first_sample ui fs samples warmup capture_delay record_step
    set lines [trim_patterns $trims]
    set stop [expr {$first_sample + ($samples + $warmup - 1) / $fs + 3 * $ui + $capture_delay + 50e-12}]

    set deck "Four sub-ADCs with a [format %.4f [expr {$frequency / 1e9}]] GHz sine, seed $seed\n"
    append deck [bench::includes [list [dict get $settings header] [dict get $settings netlist] \
        [file join $root spice rx_sub_adc.spice]]]
    append deck [format {
* sine from the buffer's output impedance
vinp sinep 0 SIN(%1$.5f %2$.5f %3$.6e 0 0 0)
vinn sinen 0 SIN(%1$.5f %4$.5f %3$.6e 0 0 0)
} $vcm [expr {$amplitude / 2.0}] $frequency [expr {-$amplitude / 2.0}]]
    append deck {rinp sinep bufp 40
rinn sinen bufn 40
cbufp bufp 0 {8f*cfac}
cbufn bufn 0 {8f*cfac}
vsupply vdd 0 {vdd}

* bias
iref 0 iref {20u/rfac}
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias
cictle ictle 0 {2f*cfac}
cibuf ibuf 0 {2f*cfac}
cilad0 ilad0 0 {2f*cfac}
cilad1 ilad1 0 {2f*cfac}
cilad2 ilad2 0 {2f*cfac}
cilad3 ilad3 0 {2f*cfac}
cvcm vcm 0 {2f*cfac}
}
    set saves {}
    foreach adc {0 1 2 3} {
        # phase k falls through its 50 % point at the sampling instant of sub-ADC k
        set delay [expr {$first_sample + $adc * $ui - 250e-12 - 12.5e-12}]
        lassign [lindex $trims $adc] offset gain
        append deck "\n* slice $adc, trims $offset and $gain\n"
        append deck [format "vph%d phs%d 0 pulse(0 {vdd} %.4e 25p 25p 225p 500p)\n" $adc $adc $delay]
        append deck "rph$adc phs$adc ph$adc 50\n"
        append deck "xclock$adc ph$adc ck$adc ckb$adc ckc$adc vdd 0 rx_clock_buffer\n"
        foreach net {ck ckb ckc} {
            append deck "c$net$adc $net$adc 0 {8f*cfac*wire}\n"
        }
        append deck "xadc$adc bufp bufn ck$adc ckb$adc ck[expr {($adc + 3) % 4}] ckc$adc vcm ilad$adc\n"
        append deck "+ [lindex $lines $adc]\n+"
        foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            append deck " code${adc}_$k"
            lappend saves "v(code${adc}_$k)"
        }
        append deck " vdd 0 rx_sub_adc\n"
        foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            append deck "cflop${adc}_$k code${adc}_$k 0 {0.6f*cfac}\n"
        }
        lappend saves "v(xadc$adc.holdp)" "v(xadc$adc.holdn)" "v(ckc$adc)"
    }

    append deck "\n.save [join $saves { }]\n"
    append deck ".options klu\n"
    append deck [format ".tran %.3e %.4e 0 MAXSTEP\n" $record_step $stop]
    append deck ".control\nrun\nlinearize [join $saves { }]\nset wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata sndr_$seed.txt [join $saves { }]\necho lane-run-complete\n.endc\n.end\n"

    # every device's threshold offset drawn from the seed by its path in the lane
    set paths {xbias xbias}
    foreach adc {0 1 2 3} {
        lappend paths xclock$adc xclock$adc xadc$adc xadc$adc
    }
    set deck [mismatch::apply $deck [list [dict get $settings netlist] \
        [file join $root spice rx_sub_adc.spice]] $paths $seed]
    return [list $deck $saves]
}

# run one seed's deck, retrying with 2 ps steps where Newton stalls at 3 ps
proc run_seed {settings seed deck} {
    global work
    lassign [bench::try_ngspice sndr_$seed [string map {MAXSTEP 3p} $deck]] ok log
    if {$ok} {
        return
    }
    set handle [open [file join $work sndr_$seed.log] r]
    set failed_log [read $handle]
    close $handle
    if {![string match "*Timestep too small*" $failed_log]} {
        bench::fail $log
    }
    puts "sndr: time step too small with 3 ps steps, running $seed again with 2 ps"
    bench::run_ngspice sndr_$seed [string map {MAXSTEP 2p} $deck]
}

puts [format "sndr: %s, sine %.4f GHz (%d cycles in %d samples at %.1f GS/s a sub-ADC), %.0f mV peak" \
    $corner [expr {$frequency / 1e9}] $cycles $samples [expr {$fs / 1e9}] [expr {$amplitude * 1e3}]]
set results {}
foreach seed $seeds {
    set trims [seed_trims $settings $seed [dict get $options -trims]]
    set vcm [common_mode $settings $seed]
    puts [format "sndr: %s common mode %.1f mV, trims %s" $seed [expr {$vcm * 1e3}] \
        [join [lmap pair $trims {join $pair /}] {, }]]
    lassign [sndr_deck $settings $seed $vcm $trims] deck saves
    run_seed $settings $seed $deck

    # read the run
    set columns [lmap name $saves {string tolower $name}]
    if {[catch {lane::read_table [file join $work sndr_$seed.txt] $columns} table]} {
        bench::fail $table
    }

    # codes at the capture edge and held values at the strobe, warm-up samples left out
    foreach adc {0 1 2 3} {
        set strobes [lane::rising_edges $table "v(ckc$adc)" [expr {$vdd / 2.0}]]
        set record {}
        set held {}
        for {set n $warmup} {$n < $warmup + $samples} {incr n} {
            set sample [expr {$first_sample + $adc * $ui + $n / $fs}]
            set capture [expr {$sample + $capture_delay}]
            set bits {}
            foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
                lappend bits [expr {[lane::value_at $table "v(code${adc}_$k)" $capture] > $vdd / 2.0}]
            }
            if {[catch {sndr::capture_code $bits} code]} {
                bench::fail $code
            }
            lappend record [list $sample $code]

            set strobe {}
            foreach edge $strobes {
                if {$edge > $sample} {
                    set strobe $edge
                    break
                }
            }
            if {$strobe eq {} || $strobe > $capture} {
                bench::fail "no strobe of sub-ADC $adc between sampling and capture at [format %.4e $sample] s"
            }
            set t [expr {$strobe - 2e-12}]
            lappend held [expr {100.0 * ([lane::value_at $table "v(xadc$adc.holdp)" $t] \
                - [lane::value_at $table "v(xadc$adc.holdn)" $t])}]
        }
        if {[catch {sndr::measure $record $frequency $fs $samples} figures]} {
            bench::fail $figures
        }

        # the held values' own SNDR shows what the T/H leaves ahead of the comparators
        if {[catch {sndr::fit $held $cycles} analog]} {
            bench::fail $analog
        }
        puts [format "sndr: %s sub-ADC %d: %.2f dB, amplitude %.1f mV, DC %.1f mV, held value %.2f dB at %.1f mV" \
            $seed $adc [dict get $figures sndr_db] [expr {[dict get $figures amplitude] * 10.0}] \
            [expr {[dict get $figures dc] * 10.0}] [dict get $analog sndr_db] \
            [expr {[dict get $analog amplitude] * 10.0}]]
        lappend results [list "$seed sub-ADC $adc" [dict get $figures sndr_db]]
    }
}

lassign [sndr::worst $results] label worst
puts [format "sndr: worst is %s, bench run %.0f s of wall time" $label \
    [expr {([clock milliseconds] - $started) / 1000.0}]]
puts [format "sndr_db = %.2f" $worst]
bench::print_cpu_minutes
