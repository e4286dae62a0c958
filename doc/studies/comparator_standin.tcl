# Comparator stand-in against the real load

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/front_end_pulse.tcl
        benches/lib/mismatch.tcl channel/stimulus.tcl channel/corners.tcl} {
    source [file join $root $part]
}

# Run it as a command bench would, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (every
# leaf and INVx2_ASAP7_75t_R), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_CFAC set, and give
# the peaking code and the cursor time in seconds. Where the real load has no operating point
# (ff_cold), add shunt to put a 1 Tohm shunt on every node of both decks, as the lane bench does.
if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && [lindex $argv 2] ne "shunt")} {
    puts stderr "usage: tclsh comparator_standin.tcl CODE CURSOR_TIME ?shunt?"
    exit 2
}
lassign $argv code cursor_time shunt
set settings [bench::setup standin]
set work [dict get $settings work]
set vdd [dict get $settings vdd]
set limit 0.05

# CPU seconds of the simulations that this process has waited for
proc children_cpu {} {
    set handle [open /proc/self/stat r]
    set line [read $handle]
    close $handle
    regexp {^\d+ \(.*\) (.*)$} [string trim $line] -> rest
    set fields [split $rest " "]
    set ticks 100
    catch {set ticks [exec getconf CLK_TCK]}
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / $ticks}]
}

# both loads on the same symbols, one deck at a time
foreach load {real standin} {
    set before [children_cpu]
    set deck [pulse::clocked_deck $settings [corners::pad_capacitance] alder $code $cursor_time $load]
    if {$shunt ne ""} {
        if {[string first ".options klu\n" $deck] < 0} {
            bench::fail "no options line for the shunt in the $load deck"
        }
        set deck [string map [list ".options klu\n" ".options klu rshunt=1e12\n"] $deck]
    }
    lassign [bench::try_ngspice clocked_$load$code $deck] ok log
    if {!$ok} {
        bench::fail $log
    }
    puts [format "cpu_seconds_%s = %.1f" $load [expr {[children_cpu] - $before}]]
    set held($load) [pulse::clocked_held [file join $work clocked_$load$code.txt] $load $cursor_time $vdd]
}

# held values and eyes
set compared [pulse::compare_loads $held(real) $held(standin)]
set misses {}
puts [format "worst_difference_mv = %.3f" [expr {[dict get $compared worst] * 1e3}]]
puts [format "worst_difference_pct = %.2f" [expr {[dict get $compared worst_part] * 100}]]
if {[dict get $compared worst_part] > $limit} {
    lappend misses "held value"
}
foreach load {real standin} key {reference_eyes trial_eyes} {
    puts "eyes_${load}_mv = [join [lmap eye [dict get $compared $key] {format %.2f [expr {$eye * 1e3}]}] { }]"
}
set differences {}
foreach name {bottom middle top} real [dict get $compared reference_eyes] trial [dict get $compared trial_eyes] {
    set part [expr {($trial - $real) / $real}]
    lappend differences [format %.2f [expr {$part * 100}]]
    if {abs($part) > $limit} {
        lappend misses "$name eye"
    }
}
puts "eye_difference_pct = [join $differences { }]"

# any figure outside 5 % fails the study
if {[llength $misses] > 0} {
    bench::fail "outside [expr {$limit * 100}] %: [join $misses {, }]"
}
puts "standin: every held value and eye within [expr {$limit * 100}] %"
