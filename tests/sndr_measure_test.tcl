# SNDR measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib sndr_measure.tcl]

set pi [expr {acos(-1.0)}]
set fs 2e9
set count 32
set cycles 63
set frequency [expr {$fs * $cycles / $count}]

# ideal 4-bit flash: 20 mV steps, codes 0 to 15, full scale 160 mV
proc quantise {volts} {
    return [expr {max(0, min(15, int(floor($volts / 0.02 + 8))))}]
}

# record of {time code} pairs of a sine with optional extras per sample
proc sine_record {amplitude phase {extra {}}} {
    global pi fs count frequency
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n / $fs}]
        set v [expr {$amplitude * sin(2.0 * $pi * $frequency * $t + $phase)}]
        if {$extra ne {}} {
            set v [expr {$v + [lindex $extra $n]}]
        }
        lappend record [list $t [quantise $v]]
    }
    return $record
}

# choice of frequency
puts "sndr measure: coherent frequency"
check "63 cycles in 32 samples nearest 3.9 GHz" {[sndr::nearest_coherent 3.9e9 2e9 32] eq {63 3937500000.0}}
check "31 cycles in 16 samples nearest 3.9 GHz" {[sndr::nearest_coherent 3.9e9 2e9 16] eq {31 3875000000.0}}
check "3.9 GHz itself is not coherent" {[raises {sndr::coherent_cycles 3.9e9 2e9 32} "*not coherent*"]}
check "an even count of cycles is refused" {[raises {sndr::coherent_cycles 3.875e9 2e9 32} "*odd and coprime*"]}
check "a garbled frequency is refused" {[raises {sndr::coherent_cycles 3.9x9 2e9 32} "*not a positive number*"]}

# Ideal quantiser. At 150 mV peak the textbook figure,
# 6.02 x 4 + 1.76 dB less 0.56 dB for the backed-off amplitude, is 25.28 dB, and this
# record's own quantisation error gives 25.33 dB.
puts "sndr measure: ideal quantiser"
set ideal [sndr::measure [sine_record 0.150 0.0] $frequency $fs $count]
check "ideal record within 0.3 dB of 25.28 dB" {abs([dict get $ideal sndr_db] - 25.28) < 0.3}
check "ideal record's own figure is 25.33 dB" {abs([dict get $ideal sndr_db] - 25.33) < 0.01}
check "ideal record's amplitude is 15 half-LSB" {abs([dict get $ideal amplitude] - 15.0) < 0.5}

# The bench's 16 samples hold only 16 sample phases, so an ideal quantiser gives from 24.37 dB
# (the sine's phase 0 at the first sample, worst) to 33.85 dB, depending on that phase.
set short {}
for {set n 0} {$n < 16} {incr n} {
    lappend short [list [expr {$n / $fs}] [quantise [expr {0.150 * sin(2.0 * $pi * 31 * $n / 16.0)}]]]
}
set short_ideal [dict get [sndr::measure $short 3.875e9 $fs 16] sndr_db]
check "16-sample ideal record at phase 0 gives 24.37 dB" {abs($short_ideal - 24.37) < 0.01}

# known noise: a fitted sine of 10 units and a residual of 1 unit rms give exactly 16.99 dB
puts "sndr measure: known noise"
set values {}
set noise {}
for {set n 0} {$n < $count} {incr n} {
    lappend noise [expr {($n % 2) ? 1.0 : -1.0}]
}
for {set n 0} {$n < $count} {incr n} {
    lappend values [expr {10.0 * cos(2.0 * $pi * $cycles * $n / $count) + [lindex $noise $n]}]
}
set fit [sndr::fit $values $cycles]
check "alternating noise of 1 rms against 10 peak gives 16.99 dB" {abs([dict get $fit sndr_db] - 10.0 * log10(50.0)) < 1e-6}
set values {}
for {set n 0} {$n < $count} {incr n} {
    lappend values [expr {10.0 * cos(2.0 * $pi * $cycles * $n / $count) + 2.0 * [lindex $noise $n] + 3.0}]
}
set fit [sndr::fit $values $cycles]
check "twice the noise costs 6.02 dB and DC counts for nothing" {abs([dict get $fit sndr_db] - 10.0 * log10(12.5)) < 1e-6}
check "DC found" {abs([dict get $fit dc] - 3.0) < 1e-9}

# Uniform noise of 12 mV rms ahead of the quantiser, on a long record so the noise and the
# quantisation error add as powers: 71 mV rms of sine against 13.3 mV rms gives 14.5 dB.
# The sine peaks at 100 mV because clipping at full scale would hide the noise on the peaks.
set long_count 1024
set long_cycles 1009
set long_frequency [expr {$fs * $long_cycles / $long_count}]
set record {}
set state 12345
set power 0.0
for {set n 0} {$n < $long_count} {incr n} {
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    set noise [expr {0.012 * sqrt(3.0) * (2.0 * $state / 2147483648.0 - 1.0)}]
    set power [expr {$power + $noise * $noise}]
    set t [expr {$n / $fs}]
    lappend record [list $t [quantise [expr {0.100 * sin(2.0 * $pi * $long_frequency * $t) + $noise}]]]
}
set rms [expr {sqrt($power / $long_count)}]
set expected [expr {10.0 * log10((0.100 ** 2 / 2.0) / ($rms ** 2 + 0.02 ** 2 / 12.0))}]
set measured [dict get [sndr::measure $record $long_frequency $fs $long_count] sndr_db]
puts "sndr measure: noise of [format %.1f [expr {$rms * 1e3}]] mV rms, expected [format %.2f $expected] dB, measured [format %.2f $measured] dB"
check "added noise gives the expected SNDR within 0.5 dB" {abs($measured - $expected) < 0.5}
check "added noise costs 6 dB or more" {$measured < [dict get $ideal sndr_db] - 6.0}

# third harmonic of 30 mV: -14 dBc, so the SNDR falls to about 14 dB
puts "sndr measure: harmonic"
set harmonic {}
for {set n 0} {$n < $count} {incr n} {
    set t [expr {1e-9 + $n / $fs}]
    lappend harmonic [expr {0.030 * sin(3.0 * 2.0 * $pi * $frequency * $t)}]
}
set distorted [dict get [sndr::measure [sine_record 0.150 0.0 $harmonic] $frequency $fs $count] sndr_db]
puts "sndr measure: with the harmonic [format %.2f $distorted] dB"
check "a -14 dBc harmonic gives 13 to 15.5 dB" {$distorted > 13.0 && $distorted < 15.5}

# wrong frequency: the record holds 3.9 GHz but is judged at the coherent 3.9375 GHz
puts "sndr measure: wrong frequency and broken records"
set record {}
for {set n 0} {$n < $count} {incr n} {
    set t [expr {1e-9 + $n / $fs}]
    lappend record [list $t [quantise [expr {0.150 * sin(2.0 * $pi * 3.9e9 * $t)}]]]
}
set leaked [dict get [sndr::measure $record $frequency $fs $count] sndr_db]
check "a sine at the wrong frequency falls below 10 dB" {$leaked < 10.0}
check "a record judged at a non-coherent frequency is refused" {[raises {sndr::measure $record 3.9e9 $fs $count} "*not coherent*"]}

# a sample missing, a record shifted off the grid, and garbled samples
set full [sine_record 0.150 0.0]
check "a record one sample short is refused" {[raises {sndr::measure [lrange $full 1 end] $frequency $fs $count} "*holds 31 samples*"]}
set gap [lreplace $full 5 5 [list [expr {[lindex $full 5 0] + 0.5 / $fs}] [lindex $full 5 1]]]
check "a missing sample on the grid is refused" {[raises {sndr::measure $gap $frequency $fs $count} "*off the grid*"]}
set repeated [lreplace $full 7 7 [lindex $full 6]]
check "a repeated sample is refused" {[raises {sndr::measure $repeated $frequency $fs $count} "*off the grid*"]}
set stretched [lmap pair $full {list [expr {[lindex $pair 0] * 1.01}] [lindex $pair 1]}]
check "a record at another sampling rate is refused" {[raises {sndr::measure $stretched $frequency $fs $count} "*off the grid*"]}
check "a code of 16 is refused" {[raises {sndr::measure [lreplace $full 3 3 [list [lindex $full 3 0] 16]] $frequency $fs $count} "*4-bit*"]}
check "a garbled code is refused" {[raises {sndr::measure [lreplace $full 3 3 [list [lindex $full 3 0] x]] $frequency $fs $count} "*4-bit*"]}
check "a garbled time is refused" {[raises {sndr::measure [lreplace $full 3 3 [list 1e-9x 4]] $frequency $fs $count} "*not a number*"]}
check "a sample without a code is refused" {[raises {sndr::measure [lreplace $full 3 3 1e-9] $frequency $fs $count} "*time and a code*"]}
check "a flat record is refused" {[raises {sndr::fit [lrepeat $count 1] $cycles} "*no signal*"]}

# capture decoding with bubble correction
puts "sndr measure: capture decoding"
check "all ones is 15" {[sndr::capture_code [lrepeat 15 1]] == 15}
check "all zeros is 0" {[sndr::capture_code [lrepeat 15 0]] == 0}
check "clean code 6" {[sndr::capture_code {1 1 1 1 1 1 0 0 0 0 0 0 0 0 0}] == 6}
check "bubble below the edge corrected" {[sndr::capture_code {1 1 1 0 1 1 0 0 0 0 0 0 0 0 0}] == 6}
check "stray one above the edge removed" {[sndr::capture_code {1 1 1 1 0 0 0 1 0 0 0 0 0 0 0}] == 4}
check "short code refused" {[raises {sndr::capture_code {1 1 0}} "*15 comparator bits*"]}
check "garbled bit refused" {[raises {sndr::capture_code {1 1 1 1 1 1 0 0 0 0 0 0 0 0 z}} "*not 0 or 1*"]}

# worst over sub-ADCs and seeds, both orders
puts "sndr measure: worst result"
set results {{"alder sub-ADC 0" 22.5} {"birch sub-ADC 3" 21.25}}
check "worst picks the smaller" {[lindex [sndr::worst $results] 1] == 21.25}
check "worst picks the smaller in the other order" {[lindex [sndr::worst [lreverse $results]] 1] == 21.25}
check "worst names its sub-ADC" {[lindex [sndr::worst [lreverse $results]] 0] eq "birch sub-ADC 3"}
check "no result refused" {[raises {sndr::worst {}} "*no result*"]}
check "garbled result refused" {[raises {sndr::worst {{"alder sub-ADC 1" n/a}}} "*is 'n/a'*"]}

finish "sndr measure"
