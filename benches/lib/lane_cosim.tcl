# Lane capture and replay of the logic

namespace eval lane_cosim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # capture moved early and late, ps
    variable shift 150

    # Measured on the RTL by tests/lane_cosim_test.tcl: the checker counts a word on the
    # word-clock edge 3875 ps after its last symbol was sampled.
    variable latency 3875

    # register writes of the replay run on fast clocks until this time, ps
    variable burst_end 800

    # capture edge after the sampling edge, ps
    variable capture_delay 375

    variable copies {nominal early late}
}

# shift of one capture copy, ps
proc lane_cosim::copy_shift {copy} {
    variable shift
    switch -- $copy {
        nominal {return 0}
        early {return [expr {-$shift}]}
        late {return $shift}
    }
    error "lane_cosim: no capture copy $copy"
}

# Compile a top of the wrapper with the given parameters
proc lane_cosim::compile {work name top settings sources} {
    variable root
    set command [list iverilog -g2012 -s $top -o [file join $work $name.vvp]]
    dict for {key value} $settings {
        if {![string is integer -strict $value]} {
            error "lane_cosim: parameter $key is not a whole number: $value"
        }
        lappend command -P$top.$key=$value
    }
    lappend command [file join $root benches lib lane_cosim.sv] {*}$sources
    if {[catch {exec {*}$command 2>@1} output]} {
        error "lane_cosim: iverilog failed: $output"
    }
    return [file join $work $name.vvp]
}

# The deck's capture flops: the logic's own capture module and nothing else
proc lane_cosim::compile_capture {work first_rise} {
    variable root
    variable shift
    set source [file join $root rtl rx_capture.sv]
    if {![file readable $source]} {
        error "lane_cosim: no capture RTL $source"
    }
    return [compile $work lane_capture lane_capture \
        [dict create FIRST_RISE $first_rise SHIFT $shift] [list $source]]
}

# The whole logic for the replay
proc lane_cosim::compile_replay {work name settings} {
    variable root
    variable shift
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $sources] == 0} {
        error "lane_cosim: no RTL in [file join $root rtl]"
    }
    return [compile $work $name lane_replay [dict merge [dict create SHIFT $shift] $settings] $sources]
}

# Run a compiled replay in a folder; any error it reports fails
proc lane_cosim::run_vvp {folder vvp} {
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $vvp 2>@1} output]
    cd $here
    if {$status} {
        error "lane_cosim: replay failed: $output"
    }
    foreach line [split $output \n] {
        if {[string match "*error*" $line]} {
            error "lane_cosim: replay failed: $line"
        }
    }
    return $output
}

# Read one copy's counter log: a list of {time word state sync bits errors}
proc lane_cosim::read_counts {path} {
    if {![file readable $path]} {
        error "lane_cosim: no counter log $path"
    }
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 10} {
            close $handle
            error "lane_cosim: garbled line in $path: $line"
        }
        foreach value $line {
            if {![string is integer -strict $value]} {
                close $handle
                error "lane_cosim: garbled line in $path: $line"
            }
        }
        lappend rows [lrange $line 0 5]
    }
    close $handle
    if {[llength $rows] == 0} {
        error "lane_cosim: empty counter log $path"
    }
    return $rows
}

# Read one copy's capture log: a list of {edge_ps adc therm code}
proc lane_cosim::read_captures {path} {
    if {![file readable $path]} {
        error "lane_cosim: no capture log $path"
    }
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 4} {
            close $handle
            error "lane_cosim: garbled line in $path: $line"
        }
        lassign $line edge adc therm code
        if {![string is integer -strict $edge] || $adc ni {0 1 2 3}
                || ![regexp {^[0-7][0-9a-f]{3}$} $therm] || ![string is integer -strict $code]
                || $code < 0 || $code > 15} {
            close $handle
            error "lane_cosim: garbled line in $path: $line"
        }
        lappend rows [list $edge $adc $therm $code]
    }
    close $handle
    if {[llength $rows] == 0} {
        error "lane_cosim: empty capture log $path"
    }
    return $rows
}

# Captured codes by symbol instant, instant n sampled at base + 125 n ps; a capture off the
# copy's grid or of the wrong sub-ADC fails
proc lane_cosim::captures_by_instant {rows base copy_shift} {
    variable capture_delay
    set found [dict create]
    foreach row $rows {
        lassign $row edge adc therm code
        set offset [expr {$edge - $capture_delay - $copy_shift - $base}]
        if {$offset % 125 != 0} {
            error "lane_cosim: capture at $edge ps is off the symbol grid"
        }
        set instant [expr {$offset / 125}]
        if {$instant % 4 != $adc} {
            error "lane_cosim: capture at $edge ps of sub-ADC $adc holds instant $instant"
        }
        dict set found $instant [list $therm $code]
    }
    return $found
}

# Every instant from first to last must have been captured
proc lane_cosim::require_instants {found first last copy} {
    for {set n $first} {$n <= $last} {incr n} {
        if {![dict exists $found $n]} {
            error "lane_cosim: the $copy copy captured no code of symbol $n, which a judged word holds"
        }
    }
}

# Word-clock edges of the nominal copy from a replay without capture logs, ps
proc lane_cosim::word_edges {work settings stop} {
    dict set settings STOP_AT $stop
    dict set settings DRY 1
    set dry [file join $work dry]
    file mkdir $dry
    set vvp [compile_replay $dry dry $settings]
    run_vvp $dry $vvp
    return [lmap row [read_counts [file join $dry counts_nominal.txt]] {expr {[lindex $row 0] - 10}}]
}

# Burst end of the replay that puts a word-clock edge of the nominal copy at the given time, ps
# Each burst length 8 ps shorter moves the word boundary by one 500 ps phase cycle.
proc lane_cosim::place_words {work settings edge} {
    variable burst_end
    foreach burst {0 8 16 24} {
        set trial [dict merge $settings [dict create BURST_END [expr {$burst_end - $burst}] CLEAR_AT 0]]
        if {$edge in [word_edges $work $trial [expr {$edge + 2500}]]} {
            return [expr {$burst_end - $burst}]
        }
    }
    error "lane_cosim: no burst of the replay puts a word edge at $edge ps"
}

# Counts at the last logged edge at or before the stop: {bits errors sync state}
proc lane_cosim::final_counts {path stop} {
    set last {}
    foreach row [read_counts $path] {
        if {[lindex $row 0] <= $stop} {
            set last $row
        }
    }
    if {$last eq {}} {
        error "lane_cosim: no word counted before [expr {$stop}] ps in $path"
    }
    lassign $last time word state sync bits errors
    return [list $bits $errors $sync $state]
}

# Deck lines: a bridge on every comparator output and the capture flops in d_cosim
proc lane_cosim::deck_lines {vvp vdd} {
    set analog {}
    set digital {}
    foreach adc {3 2 1 0} {
        for {set k 15} {$k >= 1} {incr k -1} {
            lappend analog code${adc}_$k
            lappend digital logic${adc}_$k
        }
    }
    set threshold [format %.4f [expr {$vdd / 2.0}]]
    set text "* comparator outputs into the capture flops, 1 ps bridges\n"
    append text "abridge \[[join $analog { }]\]\n+ \[[join $digital { }]\] lane_bridge\n"
    append text ".model lane_bridge adc_bridge(in_low=$threshold in_high=$threshold rise_delay=1e-12 fall_delay=1e-12)\n"
    append text "acapture \[[join $digital { }]\] \[capture_alive\] lane_capture\n"
    append text ".model lane_capture d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]\n"
    return $text
}
