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
set data [dict create corner tt process tt vdd 0.7 temp 25 rfac 1.0 cfac 1.0 wire 1 seed alder \
    levels {-0.4 -0.12 0.12 0.4} pulse_step 2e-12 clock_delay 3.5e-11 \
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
    } elseif {$key eq "pulse"} {
        set key [join [lrange $words 0 1] " "]
    }
    dict incr counts $key
}
set single {corner process vdd temp rfac cfac wire seed ui levels pulse_step pulse_start clock_delay
    transfer noise_front noise_comparator jitter}
check "every single record once" {[lsort [lmap name $single {dict get $counts $name}]] eq [lrepeat [llength $single] 1]}
check "four pulse records" {[dict get $counts "pulse 0"] == 1 && [dict get $counts "pulse 3"] == 1}
check "28 elements for every sub-ADC" {[llength [lsearch -all [dict keys $counts] "adc 2 element *"]] == 28}
check "no unexpected record" {[dict size $counts] == [llength $single] + 4 + 4 * 30}
check "thresholds in volts with six decimals" {[lsearch -exact $records "adc 1 thresholds [join [lmap v [lindex $thresholds 1] {format %.6e $v}]]"] >= 0}
check "pulse count leads its values" {[lsearch -exact $records "pulse 2 3 0.000000e+00 1.000000e-02 2.000000e-02"] >= 0}
check "transfer counts pairs" {[lsearch -glob $records "transfer 3 -2.000000e-01 -1.800000e-01 *"] >= 0}
check "stated figures" {[lsearch -exact $records "noise_comparator 1.000000e-03"] >= 0 && [lsearch -exact $records "jitter 5.000000e-13"] >= 0}
check "gain record" {[lsearch -exact $records "adc 3 gain 9.700000e-01"] >= 0}
dict unset data weights
check "missing figure fails" {[raises {model_runs::write_file $path $data} "*weights*"]}

file delete -force $scratch
# shared block runs: key, read, wait and take-over
puts "model_runs_test: shared block runs"
set project [file join $scratch project]
foreach folder {benches channel spice rtl build} {
    file mkdir [file join $project $folder]
}
foreach file {benches/a.tcl channel/b.spice spice/c.spice rtl/d.sv} {
    set handle [open [file join $project $file] w]
    puts $handle "* $file"
    close $handle
}
set cells ""
foreach cell $model_runs::cells {
    append cells ".subckt $cell a b\nr1 a b 1k\n.ends $cell\n"
}
foreach {name text} [list full $cells extra "$cells.subckt INVx2_ASAP7_75t_R a y\n.ends\n" \
        short [string map {rx_bias rx_other} $cells]] {
    set handle [open [file join $scratch $name.spice] w]
    puts -nonewline $handle $text
    close $handle
}
set handle [open [file join $scratch header.spice] w]
puts $handle "* tt\n.param wire=1"
close $handle
set run [file join $scratch run]
file mkdir $run
set settings [dict create work $run header [file join $scratch header.spice] \
    netlist [file join $scratch full.spice] corner tt]
set saved_root $model_runs::root
set model_runs::root $project
foreach {name value} {SIGNOFF_CORNER tt SIGNOFF_WIRE 1 SIGNOFF_VDD 0.7} {
    set env($name) $value
}
set key [model_runs::cache_key $settings alder]
check "key is 16 hex digits" {[regexp {^[0-9a-f]{16}$} $key]}
check "same key with another cell in the netlist" \
    {[model_runs::cache_key [dict replace $settings netlist [file join $scratch extra.spice]] alder] eq $key}
check "netlist without a block cell fails" \
    {[raises {model_runs::cache_key [dict replace $settings netlist [file join $scratch short.spice]] alder} "*no subcircuit rx_bias*"]}
check "another seed gives another key" {[model_runs::cache_key $settings birch] ne $key}
set env(SIGNOFF_WIRE) 2
check "another wire factor gives another key" {[model_runs::cache_key $settings alder] ne $key}
set env(SIGNOFF_WIRE) 1
set handle [open [file join $project spice c.spice] a]
puts $handle "r2 a b 2k"
close $handle
set edited [model_runs::cache_key $settings alder]
check "an edited source gives another key" {$edited ne $key}
set key $edited

# a stand-in for the block runs, counting its calls
set made 0
rename model_runs::make model_runs::make_blocks
proc model_runs::make {settings seed path} {
    incr ::made
    set handle [open $path w]
    puts $handle "parameters $seed"
    close $handle
}
set store [file join $project build blockruns]
model_runs::write $settings alder [file join $run first.txt]
check "first run makes the block runs" {$made == 1 && [file exists [file join $store $key.txt]]}
check "first run leaves no lock" {![file exists [file join $store $key.lock]]}
model_runs::write $settings alder [file join $run second.txt]
check "second run reads them" {$made == 1 && [file exists [file join $run second.txt]]}

# a lock left by a process that has ended is taken over
file delete [file join $store $key.txt]
set ended [exec sh -c {echo $$}]
set handle [open [file join $store $key.lock] w]
puts $handle "$ended /elsewhere"
close $handle
model_runs::write $settings alder [file join $run third.txt]
check "a lock of an ended run is taken over" {$made == 2 && ![file exists [file join $store $key.lock]]}

# a failed make leaves no lock behind
file delete [file join $store $key.txt]
proc model_runs::make {settings seed path} {
    error "block run failed"
}
check "a failed block run fails the bench" {[raises {model_runs::write $settings alder [file join $run fourth.txt]} "*block run failed*"]}
check "a failed block run leaves no lock" {![file exists [file join $store $key.lock]]}
rename model_runs::make {}
rename model_runs::make_blocks model_runs::make
set model_runs::root $saved_root

finish model_runs_test
