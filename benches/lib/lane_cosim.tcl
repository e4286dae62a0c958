# Lane co-simulation of the logic

namespace eval lane_cosim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # capture moved early and late, ps
    variable shift 150

    # Measured on the RTL by tests/lane_cosim_test.tcl: the checker counts a word on the
    # word-clock edge 3875 ps after its last symbol was sampled.
    variable latency 3875

    # register writes run on fast clocks until this time, ps
    variable burst_end 800
}

# Compile the wrapper and the RTL with the stored codes as parameters
proc lane_cosim::compile {work name settings} {
    variable root
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $sources] == 0} {
        error "lane_cosim: no RTL in [file join $root rtl]"
    }
    set command [list iverilog -g2012 -s lane_cosim -o [file join $work $name.vvp]]
    dict for {key value} $settings {
        if {![string is integer -strict $value]} {
            error "lane_cosim: parameter $key is not a whole number: $value"
        }
        lappend command -Plane_cosim.$key=$value
    }
    lappend command [file join $root benches lib lane_cosim.sv] {*}$sources
    if {[catch {exec {*}$command 2>@1} output]} {
        error "lane_cosim: iverilog failed: $output"
    }
    return [file join $work $name.vvp]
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
        if {[llength $line] != 10 || ![string is list $line]} {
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

# Word-clock edges of the nominal copy from a run of the logic alone, ps
proc lane_cosim::word_edges {work settings stop} {
    dict set settings STOP_AT $stop
    set dry [file join $work dry]
    file mkdir $dry
    set vvp [compile $dry dry $settings]
    set here [pwd]
    cd $dry
    set status [catch {exec vvp -n $vvp 2>@1} output]
    cd $here
    if {$status} {
        error "lane_cosim: dry run failed: $output"
    }
    return [lmap row [read_counts [file join $dry counts_nominal.txt]] {lindex $row 0}]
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

# Deck lines: a bridge on every comparator output and the logic in d_cosim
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
    set text "* comparator outputs into the logic, 1 ps bridges\n"
    append text "abridge \[[join $analog { }]\]\n+ \[[join $digital { }]\] lane_bridge\n"
    append text ".model lane_bridge adc_bridge(in_low=$threshold in_high=$threshold rise_delay=1e-12 fall_delay=1e-12)\n"
    append text "alogic \[[join $digital { }]\] \[logic_alive\] lane_logic\n"
    append text ".model lane_logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]\n"
    return $text
}
