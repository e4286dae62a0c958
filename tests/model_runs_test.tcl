# Model block run tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib lane_measure.tcl]
source [file join $root benches lib bench_common.tcl]
source [file join $root benches lib model_runs.tcl]
set scratch [file join /tmp model_runs_test.[pid]]
file mkdir $scratch

proc write_table {path rows} {
    set handle [open $path w]
    puts $handle "time hold"
    foreach row $rows {
        puts $handle [format "%.6e %.6e" {*}$row]
    }
    close $handle
}

# pulse records: a 2 ps table with a 5 mV baseline and a 100 mV pulse at 500 ps
puts "model_runs_test: pulse records"
foreach code {0 1 2 3} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 2e-12}]
        set v [expr {0.005 + (abs($t - 500e-12) < 60e-12 ? 0.1 * ($code + 1) : 0.0)}]
        lappend rows [list $t $v]
    }
    write_table [file join $scratch pulse$code.txt] $rows
}
set pulses [model_runs::pulse_records $scratch]
check "step of 2 ps" {abs([dict get $pulses step] - 2e-12) < 1e-18}
check "four records of 1001 points" {[llength [dict get $pulses records]] == 4 && [llength [lindex [dict get $pulses records] 0]] == 1001}
check "baseline removed" {abs([lindex [dict get $pulses records] 0 0]) < 1e-12}
check "peak of code 2 is 300 mV" {abs([lindex [dict get $pulses records] 2 250] - 0.3) < 1e-9}
set rows {}
foreach t {0 2e-12 4e-12 7e-12 9e-12} {
    lappend rows [list $t 0.0]
}
write_table [file join $scratch pulse1.txt] $rows
check "uneven step fails" {[raises {model_runs::pulse_records $scratch} "*uniform step*"]}
file delete [file join $scratch pulse1.txt]
check "missing record fails" {[raises {model_runs::pulse_records $scratch} "*no waveform table*"]}

# parameter file from known figures
puts "model_runs_test: parameter file"
set weights [dict create]
foreach k {0 1 2 3} {
    foreach {name lines} $model_runs::elements {
        dict set weights $k $name [lrepeat 15 [expr {$k * 1e-4 + 1e-5}]]
    }
}
set thresholds {}
foreach k {0 1 2 3} {
    set values {}
    for {set j 1} {$j <= 15} {incr j} {
        lappend values [expr {($j - 8) * 0.02 + $k * 0.001}]
    }
    lappend thresholds $values
}
set clocked_terms [dict create shift -2e-11 gain 0.98 memory3 0.024 memory4 0.003 slew -0.0024 offset -0.005]
set data [dict create corner tt process tt vdd 0.7 temp 25 rfac 1.0 cfac 1.0 wire 1 seed alder \
    levels {-0.4 -0.12 0.12 0.4} pulse_step 2e-12 clock_delay 1.5e-11 gate_delay 3.5e-11 \
    clocked [dict create 0 $clocked_terms 1 $clocked_terms 2 [dict replace $clocked_terms memory3 0.031] 3 $clocked_terms] \
    pulses [lrepeat 4 {0.0 0.01 0.02}] transfer {-0.2 -0.18 0.0 0.0 0.2 0.18} noise_front 1.2e-3 \
    gains {0.97 0.97 0.97 0.97} thresholds $thresholds weights $weights]
set path [file join $scratch params.txt]
model_runs::write_file $path $data
set handle [open $path r]
set lines [split [string trim [read $handle]] \n]
close $handle
set records [lsearch -all -inline -not -glob $lines "#*"]
check "title line" {[lindex $lines 0] eq "seaglass-rx model parameters 1"}
set counts [dict create]
foreach line [lrange $records 1 end] {
    set words [split $line " "]
    set key [lindex $words 0]
    if {$key eq "adc"} {
        set key [join [lrange $words 0 2] " "]
        if {[lindex $words 2] eq "element"} {
            set key [join [lrange $words 0 3] " "]
        }
    } elseif {$key in {pulse clocked}} {
        set key [join [lrange $words 0 1] " "]
    }
    dict incr counts $key
}
set single {corner process vdd temp rfac cfac wire seed ui levels pulse_step pulse_start clock_delay
    transfer noise_front noise_comparator jitter}
check "every single record once" {[lsort [lmap name $single {dict get $counts $name}]] eq [lrepeat [llength $single] 1]}
check "four pulse records" {[dict get $counts "pulse 0"] == 1 && [dict get $counts "pulse 3"] == 1}
check "28 elements for every sub-ADC" {[llength [lsearch -all [dict keys $counts] "adc 2 element *"]] == 28}
check "four clocked records" {[dict get $counts "clocked 0"] == 1 && [dict get $counts "clocked 3"] == 1}
check "no unexpected record" {[dict size $counts] == [llength $single] + 8 + 4 * 30}
check "clocked terms in order" {[lsearch -exact $records "clocked 2 -2.000000e-11 9.800000e-01 3.100000e-02 3.000000e-03 -2.400000e-03 -5.000000e-03"] >= 0}
check "clock delay is the fitted one" {[lsearch -exact $records "clock_delay 1.500000e-11"] >= 0}
check "thresholds in volts with six decimals" {[lsearch -exact $records "adc 1 thresholds [join [lmap v [lindex $thresholds 1] {format %.6e $v}]]"] >= 0}
check "pulse count leads its values" {[lsearch -exact $records "pulse 2 3 0.000000e+00 1.000000e-02 2.000000e-02"] >= 0}
check "transfer counts pairs" {[lsearch -glob $records "transfer 3 -2.000000e-01 -1.800000e-01 *"] >= 0}
check "stated figures" {[lsearch -exact $records "noise_comparator 1.000000e-03"] >= 0 && [lsearch -exact $records "jitter 5.000000e-13"] >= 0}
check "gain record" {[lsearch -exact $records "adc 3 gain 9.700000e-01"] >= 0}
dict unset data weights
check "missing figure fails" {[raises {model_runs::write_file $path $data} "*weights*"]}
dict set data weights $weights
dict unset data clocked 3
check "missing clocked code fails" {[raises {model_runs::write_file $path $data} "*3*"]}

# decisions read at the end of a strobe
puts "model_runs_test: decisions"
check "decisions at the rails" {[model_runs::decision 0.66 0.7 x] == 1 && [model_runs::decision 0.01 0.7 x] == 0}
check "output between the rails fails" {[raises {model_runs::decision 0.35 0.7 "comparator 3"} "*comparator 3 is undecided*"]}

# bisection on stand-in comparators
puts "model_runs_test: bisection"
proc standin_decide {truth step inputs} {
    set decisions [dict create]
    dict for {key input} $inputs {
        dict set decisions $key [expr {$input > [dict get $truth $key]}]
    }
    return $decisions
}
set truth [dict create a 0.0031 b -0.0123 c 0.0171]
set found [model_runs::bisect [dict create a 0.0 b 0.0 c 0.0] 0.016 7 [list standin_decide $truth]]
check "bisection within 0.125 mV" {abs([lindex [dict get $found a] 0] - 0.0031) <= 0.000125 && abs([lindex [dict get $found b] 0] + 0.0123) <= 0.000125}
check "thresholds inside the bracket are not at the edge" {![lindex [dict get $found a] 1] && ![lindex [dict get $found b] 1]}
check "threshold beyond the bracket is at the edge" {[lindex [dict get $found c] 1]}
check "missing decision fails" {[raises {model_runs::bisect [dict create a 0.0] 0.016 2 [list standin_decide [dict create]]} "*key \"a\" not known*"]}

# threshold search with stand-in decks: narrow, then wide for a sub-ADC with an outlier
puts "model_runs_test: threshold search"
foreach name {comparator_step held_step} {
    rename model_runs::$name model_runs::saved_$name
}
proc model_runs::comparator_step {settings cm taps tag step inputs} {
    global comparator_truth step_log
    lappend step_log "$tag [lsort -unique [lmap key [dict keys $inputs] {lindex $key 0}]]"
    return [standin_decide $comparator_truth $step $inputs]
}
proc model_runs::held_step {settings cm step inputs} {
    global held_truth
    foreach copy {a b} {
        dict set model_runs::held_injection $copy 0.001
    }
    return [standin_decide $held_truth $step $inputs]
}
set taps {}
set comparator_truth [dict create]
foreach k {0 1 2 3} {
    set positive {}
    set negative {}
    for {set j 1} {$j <= 15} {incr j} {
        set tap [expr {($j - 8) * 0.02}]
        lappend positive [expr {0.3 + $tap / 2.0}]
        lappend negative [expr {0.3 - $tap / 2.0}]
        dict set comparator_truth [list $k $j] [expr {$tap + 0.0013 * (($j % 5) - 2)}]
    }
    lappend taps [list $positive $negative]
}
dict set comparator_truth {2 9} 0.045
set held_truth [dict create a [expr {[dict get $comparator_truth {0 2}] - 0.004}] b [expr {[dict get $comparator_truth {0 14}] + 0.003}]]
set step_log {}
set found [model_runs::thresholds {vdd 0.7} 0.3 $taps]
set worst 0.0
foreach k {0 1 2 3} {
    for {set j 1} {$j <= 15} {incr j} {
        set error [expr {abs([lindex [dict get $found thresholds] $k [expr {$j - 1}]] - [dict get $comparator_truth [list $k $j]])}]
        set worst [expr {max($worst, $error)}]
    }
}
check "every threshold within 0.125 mV" {$worst <= 0.000125 + 1e-12}
check "seven narrow steps, then nine wide ones of sub-ADC 2 alone" {$step_log eq [concat [lrepeat 7 " 0 1 2 3"] [lrepeat 9 "wide 2"]]}
check "hold-node thresholds carry the injection" {abs([lindex [dict get $found held] 0] - [dict get $held_truth a] - 0.001) < 0.00032}
dict set comparator_truth {1 4} 0.5
check "threshold outside the wide bracket fails" {[raises {model_runs::thresholds {vdd 0.7} 0.3 $taps} "*comparator 4 of sub-ADC 1 is outside its search bracket*"]}
dict set comparator_truth {1 4} -0.04
dict set held_truth b 0.5
check "hold-node threshold outside its bracket fails" {[raises {model_runs::thresholds {vdd 0.7} 0.3 $taps} "*hold node is outside its search bracket*"]}
foreach name {comparator_step held_step} {
    rename model_runs::$name {}
    rename model_runs::saved_$name model_runs::$name
}

file delete -force $scratch
finish model_runs_test
