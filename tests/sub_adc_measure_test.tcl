# Sub-ADC kick tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib lane_measure.tcl]
source [file join $root benches lib sub_adc_measure.tcl]
set scratch [file join /tmp sub_adc_measure_test.[pid]]
file mkdir $scratch

# Write 1 ps rows: the held pair steps by up and down at 500 ps, a clock rises at 400 ps and
# falls at 700 ps over 20 ps, and one latch output (sp or sn) rises at 0.1 V/ps from 520 ps
proc strobe_table {path up down rising} {
    set handle [open $path w]
    puts $handle "time v(xadc.holdp) v(xadc.holdn) v(ckc) v(sp) v(sn)"
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-12}]
        set p [expr {$i > 500 ? 0.30 + $up : 0.30}]
        set n [expr {$i > 500 ? 0.26 + $down : 0.26}]
        set clock [expr {min(0.7, max(0.0, 0.035 * ($i - 400))) - min(0.7, max(0.0, 0.035 * ($i - 700)))}]
        set latch [expr {min(0.7, max(0.0, 0.1 * ($i - 520)))}]
        set sp [expr {$rising eq "sp" ? $latch : 0.0}]
        set sn [expr {$rising eq "sn" ? $latch : 0.0}]
        puts $handle [format "%.6e %.9f %.9f %.6f %.6f %.6f" $t $p $n $clock $sp $sn]
    }
    close $handle
}
set columns {v(xadc.holdp) v(xadc.holdn) v(ckc) v(sp) v(sn)}

puts "sub_adc_measure_test: kick of a known step"
strobe_table [file join $scratch a.txt] 0.003 -0.001 sp
set table [lane::read_table [file join $scratch a.txt] $columns]
lassign [sub_adc::kick $table 450e-12 600e-12] diff common
check "differential kick is +4 mV" {abs($diff - 0.004) < 1e-9}
check "common-mode kick is +1 mV" {abs($common - 0.001) < 1e-9}
lassign [sub_adc::kick $table 450e-12 490e-12] diff common
check "no move before the step" {abs($diff) < 1e-12 && abs($common) < 1e-12}
strobe_table [file join $scratch b.txt] -0.003 0.001 sn
set table_b [lane::read_table [file join $scratch b.txt] $columns]
lassign [sub_adc::kick $table_b 450e-12 600e-12] diff common
check "a swapped step swaps both signs" {abs($diff + 0.004) < 1e-9 && abs($common + 0.001) < 1e-9}

puts "sub_adc_measure_test: worst kick"
set worst [sub_adc::worst {{0.004 -0.001} {-0.005 0.002}}]
check "the larger of each is picked by size" {abs([lindex $worst 0] - 0.005) < 1e-12 && abs([lindex $worst 1] - 0.002) < 1e-12}
set worst [sub_adc::worst {{-0.005 0.002} {0.004 -0.001}}]
check "the same in the other order" {abs([lindex $worst 0] - 0.005) < 1e-12 && abs([lindex $worst 1] - 0.002) < 1e-12}
set worst [sub_adc::worst {{0.001 -0.003} {-0.002 0.0005}}]
check "the worst of each figure may come from different strobes" {abs([lindex $worst 0] - 0.002) < 1e-12 && abs([lindex $worst 1] - 0.003) < 1e-12}

puts "sub_adc_measure_test: edges and latch time"
set rising [sub_adc::crossings $table v(ckc) 0.35 rising]
set falling [sub_adc::crossings $table v(ckc) 0.35 falling]
check "clock rises once, at 410 ps" {[llength $rising] == 1 && abs([lindex $rising 0] - 410e-12) < 1e-15}
check "clock falls once, at 710 ps" {[llength $falling] == 1 && abs([lindex $falling 0] - 710e-12) < 1e-15}
check "sp latches at 523.5 ps" {abs([sub_adc::latch_time $table v(sp) v(sn) 0.35 410e-12 900e-12] - 523.5e-12) < 1e-15}
check "sn latches at 523.5 ps" {abs([sub_adc::latch_time $table_b v(sp) v(sn) 0.35 410e-12 900e-12] - 523.5e-12) < 1e-15}
check "a latch after the stop fails" {[raises {sub_adc::latch_time $table v(sp) v(sn) 0.35 410e-12 515e-12} "*neither*"]}
check "a latch already high at the start fails" {[raises {sub_adc::latch_time $table v(sp) v(sn) 0.35 600e-12 900e-12} "*already high*"]}

puts "sub_adc_measure_test: missing or garbled input"
check "missing table fails" {[raises {lane::read_table [file join $scratch none.txt] {v(xadc.holdp)}} "*no waveform*"]}
set handle [open [file join $scratch c.txt] w]
puts $handle "time v(xadc.holdp) v(xadc.holdn)\n0 0.3 0.26\n1e-9 0.3 nan\n3e-9 0.3 0.26"
close $handle
check "garbled row fails" {[raises {lane::read_table [file join $scratch c.txt] {v(xadc.holdp) v(xadc.holdn)}} "*holds 'nan'*"]}
set handle [open [file join $scratch d.txt] w]
puts $handle "time v(xadc.holdp)\n0 0.3\n1e-9 0.3\n3e-9 0.3"
close $handle
set short [lane::read_table [file join $scratch d.txt] {v(xadc.holdp)}]
check "missing hold column fails" {[raises {sub_adc::kick $short 0.5e-9 1e-9} "*v(xadc.holdn)*"]}
check "missing latch column fails" {[raises {sub_adc::latch_time $short v(sp) v(sn) 0.35 0 1e-9} "*no column v(sp)*"]}
check "missing clock column fails" {[raises {sub_adc::crossings $short v(ckc) 0.35 rising} "*no column v(ckc)*"]}
check "unknown direction fails" {[raises {sub_adc::crossings $table v(ckc) 0.35 up} "*neither rising nor falling*"]}
check "a window ending before it starts fails" {[raises {sub_adc::kick $table 600e-12 450e-12} "*not after*"]}
check "a window outside the run fails" {[raises {sub_adc::kick $table 450e-12 2e-9} "*outside the run*"]}
check "no kick to judge fails" {[raises {sub_adc::worst {}} "*no kick*"]}
check "a garbled kick fails" {[raises {sub_adc::worst {{0.001 x}}} "*not numeric*"]}
check "a kick with one figure fails" {[raises {sub_adc::worst {{0.001}}} "*not a pair*"]}

file delete -force $scratch
finish sub_adc_measure_test