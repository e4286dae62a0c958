# Comparator stand-in against the real load

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/front_end_pulse.tcl
        benches/lib/mismatch.tcl channel/stimulus.tcl channel/corners.tcl} {
    source [file join $root $part]
}

# Run it as a command bench would, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (every
# leaf and INVx2_ASAP7_75t_R), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_CFAC set, and give
# the peaking code and the cursor time in seconds.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh comparator_standin.tcl CODE CURSOR_TIME"
    exit 2
}
lassign $argv code cursor_time
set settings [bench::setup standin]
set work [dict get $settings work]
set vdd [dict get $settings vdd]

# both loads side by side on the same symbols
set decks {}
foreach load {real standin} {
    lappend decks clocked_$load$code [pulse::clocked_deck $settings [corners::pad_capacitance] alder $code $cursor_time $load]
}
set results [bench::try_ngspice_batch $decks]
foreach load {real standin} {
    lassign [dict get $results clocked_$load$code] ok log
    if {!$ok} {
        bench::fail $log
    }
    set held($load) [pulse::clocked_held [file join $work clocked_$load$code.txt] $load $cursor_time $vdd]
}

# held values and eyes
set compared [pulse::compare_loads $held(real) $held(standin)]
puts [format "worst_difference_mv = %.3f" [expr {[dict get $compared worst] * 1e3}]]
puts [format "worst_difference_pct = %.2f" [expr {[dict get $compared worst_part] * 100}]]
foreach load {real standin} key {reference_eyes trial_eyes} {
    puts "eyes_${load}_mv = [join [lmap eye [dict get $compared $key] {format %.2f [expr {$eye * 1e3}]}] { }]"
}
