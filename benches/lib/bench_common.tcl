# Bench plumbing

namespace eval bench {
    variable name bench
    variable work {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc bench::require_env {variable_name} {
    if {![info exists ::env($variable_name)] || $::env($variable_name) eq ""} {
        fail "environment variable $variable_name is not set"
    }
    return $::env($variable_name)
}

# read the corner from signoff's environment and prepare the run folder
proc bench::setup {bench_name} {
    variable name
    variable work
    set name $bench_name
    set settings [dict create]
    foreach {key variable_name} {work SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
            corner SIGNOFF_CORNER vdd SIGNOFF_VDD} {
        dict set settings $key [require_env $variable_name]
    }
    foreach key {header netlist} {
        if {![file readable [dict get $settings $key]]} {
            fail "missing netlist or header [dict get $settings $key]"
        }
    }
    set work [dict get $settings work]
    file mkdir $work

    # write the folder's ngspice start-up
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "osdi $pdk/asap7/models/osdi/bsimcmg.osdi"
    close $handle
    return $settings
}

# run one deck; return 1 and its checked log, or 0 and the reason
proc bench::try_ngspice {deck_name deck_text} {
    variable name
    variable work
    set deck [file join $work $deck_name.sp]
    set log [file join $work $deck_name.log]
    set handle [open $deck w]
    puts $handle $deck_text
    close $handle
    puts "$name: running $deck_name"
    set started [clock milliseconds]
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b -o $log $deck 2>@1} result]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[catch {lane::check_log $log} text]} {
        return [list 0 $text]
    }
    if {$status} {
        return [list 0 "ngspice failed on $deck_name: $result (log $log)"]
    }
    puts "$name: $deck_name done in [format %.0f $seconds] s"
    return [list 1 $text]
}

# Run several decks side by side, one single-thread ngspice each, and return for each name
# a list of 1 and its checked log, or 0 and the reason.
proc bench::try_ngspice_batch {decks} {
    variable name
    variable work
    set here [pwd]
    set running {}
    set started [clock milliseconds]
    foreach {deck_name deck_text} $decks {
        set deck [file join $work $deck_name.sp]
        set log [file join $work $deck_name.log]
        file delete $log
        set handle [open $deck w]
        puts $handle $deck_text
        close $handle
        puts "$name: running $deck_name"

        # start in the run folder, which holds the ngspice start-up
        cd $work
        set status [catch {open |[list ngspice -b -o $log $deck 2>@1] r} pipe]
        cd $here
        if {$status} {
            error "$name: ngspice did not start on $deck_name: $pipe"
        }
        lappend running $deck_name $pipe $log
    }
    set results [dict create]
    foreach {deck_name pipe log} $running {
        read $pipe
        set status [catch {close $pipe} result]
        if {[catch {lane::check_log $log} text]} {
            dict set results $deck_name [list 0 $text]
        } elseif {$status} {
            dict set results $deck_name [list 0 "ngspice failed on $deck_name: $result (log $log)"]
        } else {
            dict set results $deck_name [list 1 $text]
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "$name: [join [dict keys $results] {, }] done in [format %.0f $seconds] s"
    return $results
}

# run one deck and return its checked log, ending the bench on any failure
proc bench::run_ngspice {deck_name deck_text} {
    lassign [try_ngspice $deck_name $deck_text] ok text
    if {!$ok} {
        puts stderr $text
        exit 1
    }
    return $text
}

proc bench::pwl_line {element node points} {
    set text "$element $node 0 PWL("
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

proc bench::includes {files} {
    set text ""
    foreach file $files {
        if {![file readable $file]} {
            fail "missing netlist or header $file"
        }
        append text ".include $file\n"
    }
    return $text
}

# Trim lines of one offset and gain code as nets, rails named high and low, from the RTL's
# own decoder, so that a missing decoder fails the bench
proc bench::trim_nets {offset gain high low} {
    if {[info procs ::trim_decoder::patterns] eq ""} {
        source [file join $bench::root benches lib trim_decoder.tcl]
    }
    variable decoded
    set key [trim_decoder::check_pair [list $offset $gain]]
    if {![info exists decoded($key)]} {
        set decoded($key) [dict get [trim_decoder::patterns [list [list $offset $gain]]] $key]
    }
    return [lmap line $decoded($key) {expr {$line ? $high : $low}}]
}

# CPU seconds of a /proc stat line: the process and the children it has waited for, which
# holds every simulation a bench runs through exec or a pipe it has closed
proc bench::stat_cpu_seconds {line {ticks 100}} {
    if {![regexp {^\d+ \(.*\) (.*)$} [string trim $line] -> rest]} {
        error "bench: garbled stat line"
    }
    set fields [split $rest " "]
    if {[llength $fields] < 15} {
        error "bench: stat line has [llength $fields] fields after the name"
    }
    set total 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is entier -strict $value] || $value < 0} {
            error "bench: stat field [expr {$index + 3}] is '$value'"
        }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}

# Print the bench's CPU minutes so far, simulations included
proc bench::print_cpu_minutes {} {
    set handle [open /proc/self/stat r]
    set line [read $handle]
    close $handle
    set ticks 100
    catch {set ticks [exec getconf CLK_TCK]}
    puts [format "cpu_minutes = %.2f" [expr {[stat_cpu_seconds $line $ticks] / 60.0}]]
}
