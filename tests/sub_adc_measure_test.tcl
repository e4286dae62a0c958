# Sub-ADC kick tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib lane_measure.tcl]
source [file join $root benches lib sub_adc_measure.tcl]
set scratch [file join /tmp sub_adc_measure_test.[pid]]
file mkdir $scratch

# Write a held pair that steps at each strobe: holdp by up, holdn by down, 1 ps rows
proc held_table {path strobes steps} {
    set handle [open $path w]
    puts $handle "time v(xadc.holdp) v(xadc.holdn)"
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-12}]
        set p 0.30
        set n 0.26
        foreach strobe $strobes step $steps {
            if {$t > $strobe + 10e-12} {
                lassign $step up down
                set p [expr {$p + $up}]
                set n [expr {$n + $down}]
            }
        }
        puts $handle [format "%.6e %.9f %.9f" $t $p $n]
    }
    close $handle
}

puts "sub_adc_measure_test: kicks with known steps"
set strobes {0.5e-9 1.5e-9}
held_table [file join $scratch a.txt] $strobes {{-0.004 0.001} {0.002 0.002}}
set table [lane::read_table [file join $scratch a.txt] {v(xadc.holdp) v(xadc.holdn)}]
lassign [sub_adc::kicks $table $strobes 0 3e-9] diff common
check "differential kick is 5 mV, the larger strobe's" {abs($diff - 0.005) < 1e-9}
check "common-mode kick is 2 mV, the other strobe's" {abs($common - 0.002) < 1e-9}

# the same two strobes in the other order
held_table [file join $scratch b.txt] $strobes {{0.002 0.002} {-0.004 0.001}}
set table [lane::read_table [file join $scratch b.txt] {v(xadc.holdp) v(xadc.holdn)}]
lassign [sub_adc::kicks $table $strobes 0 3e-9] diff common
check "the worst kick is found in either order" {abs($diff - 0.005) < 1e-9 && abs($common - 0.002) < 1e-9}

# a sign swap of the step gives the same size
held_table [file join $scratch c.txt] $strobes {{0.004 -0.001} {0 0}}
set table [lane::read_table [file join $scratch c.txt] {v(xadc.holdp) v(xadc.holdn)}]
lassign [sub_adc::kicks $table $strobes 0 3e-9] diff common
check "a kick of either sign counts by its size" {abs($diff - 0.005) < 1e-9 && abs($common - 0.0015) < 1e-9}

# strobes outside the window are left out, and none inside fails
lassign [sub_adc::kicks $table {1.5e-9} 1e-9 3e-9] diff common
check "a strobe outside the window is left out" {$diff < 1e-9}
check "no strobe in the window fails" {[raises {sub_adc::kicks $table {0.5e-9} 1e-9 3e-9} "*no strobe*"]}

# missing or garbled input
check "missing table fails" {[raises {lane::read_table [file join $scratch none.txt] {v(xadc.holdp)}} "*no waveform*"]}
set handle [open [file join $scratch d.txt] w]
puts $handle "time v(xadc.holdp)\n0 0.3\n1e-9 0.3\n3e-9 0.3"
close $handle
set table [lane::read_table [file join $scratch d.txt] {v(xadc.holdp)}]
check "missing hold column fails" {[raises {sub_adc::kicks $table {0.5e-9} 0 3e-9} "*v(xadc.holdn)*"]}

file delete -force $scratch
finish sub_adc_measure_test
