# AMI view of the receiver model

namespace eval ami_view {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable model_name seaglass_rx_in

    # samples a UI of the AMI waveforms, and the channel's impulse length
    variable per_ui 50
    variable channel_length 4e-9
    variable channel_start 100e-12

    # The pad run steps by half the outer level at the TIA, which keeps the T/H within its
    # linear range, because the large-signal transfer is applied on top of the fitted response.
    variable step_share 0.5
}

foreach {part probe} {benches/lib/bench_common.tcl bench::setup benches/lib/lane_measure.tcl lane::read_table
        benches/lib/front_end_pulse.tcl pulse::deck channel/stimulus.tcl stimulus::pam4_levels
        channel/corners.tcl corners::pad_capacitance} {
    if {[info procs ::$probe] eq ""} {
        source [file join $ami_view::root $part]
    }
}

proc ami_view::library {} {
    variable root
    set path [file join $root model ami seaglass_rx_ami.so]
    if {![file readable $path]} {
        error "ami_view: no AMI library $path, build it with make ami"
    }
    return $path
}

proc ami_view::python {} {
    variable root
    set path [file join $root build venv bin python]
    if {![file executable $path]} {
        error "ami_view: no $path, build it with make venv"
    }
    return $path
}

# IBIS corner of a process corner: typ, slow or fast, whatever the temperature
proc ami_view::ibis_column {corner} {
    switch -glob -- $corner {
        tt { return typ }
        ss_* { return slow }
        ff_* { return fast }
    }
    error "ami_view: no IBIS column for corner $corner"
}

# C_comp and input impedance of the receiver pin, read by pyibis-ami's IBIS parser
proc ami_view::ibis_load {ibis corner} {
    variable root
    variable model_name
    if {![file readable $ibis]} {
        error "ami_view: no IBIS file $ibis"
    }
    set script [file join $root model ami ami_eye.py]
    if {[catch {exec [python] $script ibis $ibis --model $model_name --corner [ibis_column $corner] 2>@1} text]} {
        error "ami_view: reading $ibis failed: $text"
    }
    set load [dict create]
    foreach name {c_comp r_term} {
        if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            error "ami_view: the IBIS reader printed no $name: $text"
        }
        dict set load $name $value
    }

    # the pin's [Algorithmic Model] must name the library and parameter file that are loaded
    foreach {name file} {executable seaglass_rx_ami.so parameters seaglass_rx_ami.ami} {
        if {![regexp -line "^$name = (\\S+)$" $text -> value] || [file tail $value] ne $file} {
            error "ami_view: the \[Algorithmic Model\] of $model_name in $ibis does not name $file"
        }
    }
    return $load
}

# Pad run: the pulse deck's front end at one peaking code, its pads driven through the
# channel's 50 ohm source impedance by a step with the TIA's edge, pad and T/H recorded.
# The drive keeps the channel's 10 nF DC blocks, so the pads sit at the termination's own
# common mode as they do behind the channel.
proc ami_view::pad_deck {settings pad_capacitance seed code} {
    variable step_share
    set deck [pulse::deck $settings $pad_capacitance $seed $code]
    set level [expr {$step_share * [lindex [stimulus::pam4_levels] 3]}]
    set ramp [expr {25e-12 / 0.6}]
    set edge $pulse::start
    set points [list 0 0 [expr {$edge - $ramp / 2.0}] 0 [expr {$edge + $ramp / 2.0}] $level $pulse::stop $level]
    set positive {}
    set negative {}
    foreach {t v} $points {
        lappend positive $t [expr {$v / 2.0}]
        lappend negative $t [expr {-$v / 2.0}]
    }

    # each edit must find its line exactly once
    foreach {pattern replacement} [list \
            {vtiap tiap 0 PWL\([^)]*\)} [bench::pwl_line vtiap tiap $positive] \
            {vtian tian 0 PWL\([^)]*\)} [bench::pwl_line vtian tian $negative] \
            {\nxchannel txp txn padp padn rx_channel\n} "\ncblockp txp padp 10n\ncblockn txn padn 10n\n" \
            {\n\.save v\(xadc0\.holdp\) v\(xadc0\.holdn\)} "\n.save v(padp) v(padn) v(xadc0.holdp) v(xadc0.holdn)" \
            "\nlinearize hold\nwrdata pulse$code.txt hold\n" \
            "\nlet pad = v(padp) - v(padn)\nlinearize hold pad\nwrdata pad_run$code.txt pad hold\n"] {
        if {[regsub -all $pattern $deck $replacement deck] != 1} {
            error "ami_view: the pulse deck no longer holds '$pattern'"
        }
    }
    return [string map [list "front-end pulse response" "front end driven at the pads"] $deck]
}

# Pad and hold records of a pad run, baseline ahead of the edge removed
proc ami_view::pad_record {path} {
    set table [lane::read_table $path {pad hold}]
    set rows [dict get $table rows]
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {abs([lindex $rows 0 0]) > 1e-15 || $step <= 0} {
        error "ami_view: $path does not start at time 0 on a uniform step"
    }
    set before [expr {$pulse::start - 30e-12}]
    set pad_base [lane::value_at $table pad $before]
    set hold_base [lane::value_at $table hold $before]
    set pad {}
    set hold {}
    foreach row $rows {
        lappend pad [format %.6e [expr {[lindex $row 1] - $pad_base}]]
        lappend hold [format %.6e [expr {[lindex $row 2] - $hold_base}]]
    }
    return [dict create step $step pad $pad hold $hold]
}

# Write the pad records in the format "seaglass-rx pad records 1"
proc ami_view::write_pads {path corner seed records} {
    set lines [list "seaglass-rx pad records 1" "# pad and tracking T/H output of a step at the pads, made by benches/lib/ami_view.tcl"]
    lappend lines "corner $corner" "seed $seed"
    set step {}
    dict for {code record} $records {
        set step [dict get $record step]
    }
    lappend lines "record_step [format %.6e $step]" "edge [format %.6e $pulse::start]"
    dict for {code record} $records {
        foreach name {pad hold} {
            lappend lines "$name $code [llength [dict get $record $name]] [join [dict get $record $name] { }]"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Channel from the TIA source to the pad, loaded by the IBIS pin, for a 1 V step
proc ami_view::channel_deck {settings load {loss {}}} {
    variable root
    variable channel_length
    variable channel_start
    set stop [expr {$channel_start + $channel_length}]
    set deck "channel to the pad with the IBIS load\n"
    append deck [bench::includes [list [dict get $settings header] [file join $root channel rx_channel.spice]]]
    set rise [list [expr {$channel_start - 0.5e-12}] [expr {$channel_start + 0.5e-12}]]
    append deck [format "vtiap tiap 0 pwl(0 0 %.4e 0 %.4e 0.5)\n" {*}$rise]
    append deck [format "vtian tian 0 pwl(0 0 %.4e 0 %.4e -0.5)\n" {*}$rise]
    append deck "rtiap tiap txp 50\nrtian tian txn 50\n"
    append deck "xchannel txp txn padp padn rx_channel[expr {$loss eq {} ? {} : " loss=$loss"}]\n"
    append deck [format "cpadp padp 0 %.6e\ncpadn padn 0 %.6e\n" [dict get $load c_comp] [dict get $load c_comp]]
    append deck [format "rtermp padp tap %.6e\nrtermn padn tap %.6e\nvtap tap 0 0\n" \
        [dict get $load r_term] [dict get $load r_term]]
    append deck [format ".tran 0.5p %.4e 0 0.5p\n" $stop]
    append deck ".control\nrun\nlet pad = v(padp) - v(padn)\nlinearize pad\n"
    append deck "set wr_singlescale\nset wr_vecnames\nwrdata channel_run.txt pad\n"
    append deck "echo lane-run-complete\n.endc\n.end\n"
    return $deck
}

# Channel step table with the step at time 0
proc ami_view::write_channel {work path} {
    variable channel_start
    set table [lane::read_table [file join $work channel_run.txt] {pad}]
    set handle [open $path w]
    puts $handle "# pad for a 1 V step of the TIA source at time 0, made by benches/lib/ami_view.tcl"
    foreach row [dict get $table rows] {
        puts $handle [format "%.6e %.6e" [expr {[lindex $row 0] - $channel_start}] [lindex $row 1]]
    }
    close $handle
}

# Stream file: the differential TIA source as the lane's PWL pair gives it
proc ami_view::write_stream {path stream ui start pwl_p pwl_n} {
    set sides {}
    foreach pwl [list $pwl_p $pwl_n] {
        if {![regexp {^pwl\((.*)\)$} $pwl -> body]} {
            error "ami_view: '[string range $pwl 0 20]...' is not a PWL source"
        }
        set points {}
        foreach {stamp value} $body {
            if {![regexp {^([-+0-9.eE]+)p$} $stamp -> ps] || ![string is double -strict $value]} {
                error "ami_view: PWL point '$stamp $value' is garbled"
            }
            lappend points [expr {$ps * 1e-12}] $value
        }
        lappend sides $points
    }
    lassign $sides positive negative
    if {[llength $positive] != [llength $negative]} {
        error "ami_view: the PWL pair differs in length"
    }
    set pairs {}
    foreach {t p} $positive {- n} $negative {
        lappend pairs [format %.6e $t] [format %.6f [expr {$p - $n}]]
    }
    set handle [open $path w]
    puts $handle "seaglass-rx lane stream 1"
    puts $handle "ui [format %.6e $ui]"
    puts $handle "start [format %.6e $start]"
    puts $handle "pwl [join $pairs { }]"
    puts $handle "symbols [join $stream { }]"
    close $handle
}

# Percentage error of the AMI eye against the lane's
proc ami_view::error_pct {ami_mv lane_mv} {
    foreach value [list $ami_mv $lane_mv] {
        if {![string is double -strict $value]} {
            error "ami_view: eye '$value' is not a number"
        }
    }
    if {$lane_mv <= 0} {
        error "ami_view: the lane's eye of $lane_mv mV is not open"
    }
    return [expr {abs(double($ami_mv) - $lane_mv) / $lane_mv * 100.0}]
}

# Held values of the AMI run, as {symbol value} pairs, refusing garbled lines
proc ami_view::read_held {path count} {
    if {![file readable $path]} {
        error "ami_view: no AMI held values $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set samples {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]] || [lindex $line 2] ni {0 1 2 3}} {
            error "ami_view: garbled line in $path: $line"
        }
        lappend samples [list [lindex $line 2] [lindex $line 1]]
    }
    if {[llength $samples] != $count} {
        error "ami_view: $path holds [llength $samples] held values, not $count"
    }
    return $samples
}

# Everything the comparison needs, made in the run folder: the pad run at the peaking code, the
# channel with the IBIS load, the stream; then pyibis-ami loads the library and the lane's measure
# takes the eye on the judged symbols. Returns the AMI eye (mV) and its figures.
proc ami_view::compare {settings seed params codes_path ibis stream_info first count {loss {}}} {
    variable per_ui
    set work [dict get $settings work]
    set corner [dict get $settings corner]
    set library [library]
    set python [python]
    set load [ibis_load $ibis $corner]
    puts [format "ami_view: IBIS pin at %s, C_comp %.1f fF, %.1f ohm" $corner \
        [expr {[dict get $load c_comp] * 1e15}] [dict get $load r_term]]

    # pad runs at every peaking code and the channel run, side by side
    set pad_capacitance [corners::pad_capacitance]
    set decks [list channel_run [channel_deck $settings $load $loss]]
    foreach code {0 1 2 3} {
        lappend decks pad_run$code [pad_deck $settings $pad_capacitance $seed $code]
    }
    set results [bench::try_ngspice_batch $decks]
    dict for {name result} $results {
        lassign $result ok log
        if {!$ok} {
            error "ami_view: $log"
        }
    }
    set records [dict create]
    foreach code {0 1 2 3} {
        dict set records $code [pad_record [file join $work pad_run$code.txt]]
    }
    set pads [file join $work pad_records.txt]
    write_pads $pads $corner $seed $records
    set channel [file join $work channel_step.txt]
    write_channel $work $channel
    set stream_path [file join $work ami_stream.txt]
    write_stream $stream_path {*}$stream_info

    # the AMI load
    set held [file join $work ami_held.txt]
    set ami [file join $bench::root model ami seaglass_rx_ami.ami]
    set command [list $python [file join $bench::root model ami ami_eye.py] eye --library $library --ami $ami \
        --params $params --codes $codes_path --pads $pads --channel $channel --stream $stream_path \
        --judged $first $count --per-ui $per_ui --out $held]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "ami_view: the AMI load failed: $text"
    }
    foreach line [split $text \n] {
        if {[string match "ami_eye: *" $line]} {
            puts $line
        }
    }
    if {![regexp -line {^eye_ami_mv = (\S+)$} $text -> printed] || ![string is double -strict $printed]} {
        error "ami_view: the AMI load printed no eye: $text"
    }
    set openings [lane::eye_openings [read_held $held $count]]
    set eye_mv [expr {[lane::smallest $openings] * 1e3}]
    if {abs($eye_mv - $printed) > 0.01} {
        error "ami_view: the AMI load's eye of $printed mV differs from the lane's measure, $eye_mv mV"
    }
    return [dict create eye_mv $eye_mv openings $openings]
}
