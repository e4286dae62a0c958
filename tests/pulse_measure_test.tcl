# Pulse measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
foreach part {benches/lane_measure.tcl benches/bench_common.tcl benches/front_end_pulse.tcl channel/stimulus.tcl} {
    source [file join $root $part]
}



set scratch [file join /tmp pulse_measure_test.[pid]]
file mkdir $scratch

# flat-top pulse of height a from 200 to 300 ps after the edge, post-cursor plateau of -a/10
proc write_pulse {path height} {
    set start $pulse::start
    set handle [open $path w]
    puts $handle "time hold"
    for {set ps 0} {$ps <= 2600} {incr ps} {
        set t [expr {$ps * 1e-12}]
        set after [expr {$ps - $start * 1e12}]
        set v 0.0
        if {$after >= 200 && $after <= 300} {
            set v $height
        } elseif {$after >= 325 && $after <= 425} {
            set v [expr {-$height / 10.0}]
        }
        puts $handle [format "%.4e %.6f" $t [expr {0.001 + $v}]]
    }
    close $handle
}

# cursor, residual ISI and peak of a known pulse
write_pulse [file join $scratch pulse.txt] 0.1
set figures [pulse::measure [file join $scratch pulse.txt]]
check "cursor of a known pulse" {abs([dict get $figures cursor] - 0.1) < 1e-6}
check "ISI of a known pulse" {abs([dict get $figures isi] - 0.01) < 1e-6}
check "peak excursion" {abs([dict get $figures peak] - 0.11) < 1e-6}
check "phase on the flat top, 10 ps in from its edges" {[dict get $figures time] >= 209e-12 && [dict get $figures time] <= 291e-12}

# twice the height gives twice the cursor
write_pulse [file join $scratch double.txt] 0.2
check "double pulse doubles the cursor" {abs([dict get [pulse::measure [file join $scratch double.txt]] cursor] - 0.2) < 1e-6}

# an inverted pulse and broken files fail
write_pulse [file join $scratch inverted.txt] -0.1
check "inverted pulse refused" {[raises {pulse::measure [file join $scratch inverted.txt]} "*no positive response*"]}
check "missing pulse refused" {[raises {pulse::measure [file join $scratch none.txt]} "*no waveform table*"]}
set handle [open [file join $scratch garbled.txt] w]
puts $handle "time hold\n0 0.1\n1e-12 x"
close $handle
check "garbled pulse refused" {[raises {pulse::measure [file join $scratch garbled.txt]} "*holds*"]}

# a record that stops before the last post-cursor tap fails
set handle [open [file join $scratch double.txt] r]
set rows [split [string trim [read $handle]] \n]
close $handle
set handle [open [file join $scratch short.txt] w]
puts $handle [join [lrange $rows 0 1500] \n]
close $handle
check "short record refused" {[raises {pulse::measure [file join $scratch short.txt]} "*ends before*"]}

file delete -force $scratch
finish "pulse measure"
