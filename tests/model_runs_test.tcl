# Model block run tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lane_measure.tcl]
source [file join $root benches bench_common.tcl]
source [file join $root benches model_runs.tcl]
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

# shared block runs, with a stand-in for the measurement
puts "model_runs_test: shared block runs"
set project [file join $scratch project]
foreach folder {benches channel spice rtl} {
    file mkdir [file join $project $folder]
}
proc put_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
put_file [file join $project benches lane.tcl] "# lane\n"
put_file [file join $project rtl rx_trim_decoder.sv] "module rx_trim_decoder;\nendmodule\n"
set leaves ".subckt rx_bias iref vdd vss\nM1 iref iref vss vss nmos_lvt l=20n nfin=4\n.ends rx_bias\n"
put_file [file join $scratch header.spice] ".param vdd=0.7\n"
put_file [file join $scratch model.spice] $leaves
put_file [file join $scratch lane.spice] "$leaves\n.subckt INVx2_ASAP7_75t_R VSS VDD A Y\n.ends INVx2_ASAP7_75t_R\n"
put_file [file join $scratch changed.spice] [string map {nfin=4 nfin=8} $leaves]
foreach {name value} {SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 0.7 SIGNOFF_TEMP 25
        SIGNOFF_RFAC 1 SIGNOFF_CFAC 1 SIGNOFF_WIRE 1} {
    set env($name) $value
}
set model_runs::root $project
set shared_settings [dict create header [file join $scratch header.spice] netlist [file join $scratch model.spice]]
set key [model_runs::cache_key $shared_settings alder]
check "key is an md5" {[regexp {^[0-9a-f]{32}$} $key]}
check "key ignores the lane's standard cells" {[model_runs::cache_key [dict replace $shared_settings netlist [file join $scratch lane.spice]] alder] eq $key}
check "key follows a leaf" {[model_runs::cache_key [dict replace $shared_settings netlist [file join $scratch changed.spice]] alder] ne $key}
check "key follows the seed" {[model_runs::cache_key $shared_settings birch] ne $key}
set env(SIGNOFF_WIRE) 2
check "key follows the wire factor" {[model_runs::cache_key $shared_settings alder] ne $key}
set env(SIGNOFF_WIRE) 1
put_file [file join $project rtl rx_trim_decoder.sv] "module rx_trim_decoder; // changed\nendmodule\n"
check "key follows the decoder" {[model_runs::cache_key $shared_settings alder] ne $key}

set measured 0
proc model_runs::measure {settings seed path} {
    incr ::measured
    if {$seed eq "cedar"} {
        error "stand-in failure"
    }
    set handle [open $path w]
    puts $handle "parameters $seed"
    close $handle
    return [dict create gain 0.95 seed $seed]
}
set first [model_runs::write $shared_settings alder [file join $scratch first.txt]]
set second [model_runs::write $shared_settings alder [file join $scratch second.txt]]
check "first run measures" {[dict get $first gain] == 0.95}
check "second run takes the shared file" {$measured == 1 && [dict get $second seed] eq "alder"}
set handle [open [file join $scratch second.txt] r]
check "shared file copied" {[string trim [read $handle]] eq "parameters alder"}
close $handle
check "failed run raises" {[raises {model_runs::write $shared_settings cedar [file join $scratch failed.txt]} "stand-in failure"]}
check "run after a failure measures again" {[raises {model_runs::write $shared_settings cedar [file join $scratch failed.txt]} "stand-in failure"] && $measured == 3}

# a stopped owner is taken over, a live one is waited for
set stopped [file join $project build block_runs [model_runs::cache_key $shared_settings birch]]
file mkdir $stopped
put_file [file join $stopped lock] "999999999\n"
model_runs::write $shared_settings birch [file join $scratch birch.txt]
check "stopped owner taken over" {$measured == 4 && [file exists [file join $stopped result.tcl]]}
set busy [file join $project build block_runs [model_runs::cache_key $shared_settings rowan]]
file mkdir $busy
put_file [file join $busy lock] "[pid]\n"
set model_runs::wait_polls 2
check "live owner waited for by count" {[raises {model_runs::write $shared_settings rowan [file join $scratch rowan.txt]} "*within 2 polls*"] && $measured == 4}

file delete -force $scratch
finish model_runs_test
