# Pulse measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/front_end_pulse.tcl channel/stimulus.tcl} {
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

# records of a parameter file come back as tables with the same figures
puts "pulse measure: records of a parameter file"
proc record_values {path} {
    set handle [open $path r]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    return [lmap row $rows {lindex $row 1}]
}
proc write_params {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
set lines {"seaglass-rx model parameters 1" "pulse_step 1.000000e-12" "clock_delay 2.930000e-11"}
foreach code {0 1 2 3} height {0.1 0.2 0.3 0.4} {
    write_pulse [file join $scratch p$code.txt] $height
    set values [record_values [file join $scratch p$code.txt]]
    lappend lines "pulse $code [llength $values] [join $values { }]"
}
set tables [file join $scratch tables]
file mkdir $tables
write_params [file join $scratch params.txt] $lines
check "clock delay returned" {abs([pulse::records_to_tables [file join $scratch params.txt] $tables] - 2.93e-11) < 1e-15}
set result [pulse::measure_all $tables 2.93e-11]
check "cursor of code 3 from its record" {abs([dict get $result code3 cursor] - 0.4) < 1e-6}
check "cursor of code 0 from its record" {abs([dict get $result code0 cursor] - 0.1) < 1e-6}
check "best code has the widest opening" {[dict get $result code] == 3}
set reversed {"seaglass-rx model parameters 1" "pulse_step 1.000000e-12" "clock_delay 2.930000e-11"}
foreach code {0 1 2 3} height {0.4 0.3 0.2 0.1} {
    write_pulse [file join $scratch r$code.txt] $height
    set values [record_values [file join $scratch r$code.txt]]
    lappend reversed "pulse $code [llength $values] [join $values { }]"
}
write_params [file join $scratch reversed.txt] $reversed
pulse::records_to_tables [file join $scratch reversed.txt] $tables
check "best code in the other order" {[dict get [pulse::measure_all $tables 2.93e-11] code] == 0}
write_params [file join $scratch nostep.txt] [lsearch -all -inline -not $lines pulse_step*]
check "record without a step refused" {[raises {pulse::records_to_tables [file join $scratch nostep.txt] $tables} "*no pulse step*"]}
write_params [file join $scratch nocode.txt] [lsearch -all -inline -not $lines "pulse 2 *"]
check "missing code refused" {[raises {pulse::records_to_tables [file join $scratch nocode.txt] $tables} "*no record for code 2*"]}
write_params [file join $scratch shortrecord.txt] [lreplace $lines 4 4 "pulse 1 5 0.1 0.2 0.3"]
check "short record in the file refused" {[raises {pulse::records_to_tables [file join $scratch shortrecord.txt] $tables} "*holds 3 values, not 5*"]}
write_params [file join $scratch garbledrecord.txt] [lreplace $lines 4 4 "pulse 1 3 0.1 x 0.3"]
check "garbled record refused" {[raises {pulse::records_to_tables [file join $scratch garbledrecord.txt] $tables} "*holds x*"]}
check "missing parameter file refused" {[raises {pulse::records_to_tables [file join $scratch none.txt] $tables} "*no parameter file*"]}

file delete -force $scratch
finish "pulse measure"
