# Training trace tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib training_trace.tcl]
set scratch [file join /tmp training_trace_test.[pid]]
file mkdir $scratch

set header "symbols state peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3 c_pre c_main c_post h"

# Write a trace of rows 256 symbols apart up to last, with offset1 and gain2 given by scripts
# of the symbol count s
proc write_trace {path last offset1 gain2 {extra {}}} {
    global header
    set handle [open $path w]
    puts $handle $header
    for {set s 256} {$s <= $last} {incr s 256} {
        set state [expr {$s < 1024 ? 4 : 6}]
        puts $handle "$s $state 1 0 [expr $offset1] 0 0 64 64 [expr $gain2] 64 0 256 0 0"
    }
    puts -nonewline $handle $extra
    close $handle
}

# offset1 at -3 until symbol 1024, then 2; gain2 dithering between 70 and 71 from symbol 2048
set known [file join $scratch known.txt]
write_trace $known 4096 {$s <= 1024 ? -3 : 2} {$s >= 2048 ? 70 + ($s / 256) % 2 : 66}
set rows [training_trace::read $known 4096]
check "rows of a known trace" {[llength $rows] == 16 && [dict get [lindex $rows 0] symbols] == 256
    && [dict get [lindex $rows end] gain2] == 70}
lassign [training_trace::convergence $rows 4096] converged outside bands
check "gain2 below its band until symbol 1792 converges at 2048" {$converged == 2048 && $outside eq "gain2"}
check "bands over the second half, one code wider" {[dict get $bands gain2] eq {69 72} && [dict get $bands offset1] eq {1 3}
    && [dict get $bands offset0] eq {-1 1}}

# the same with the gain settled early: the offset's last row outside sets it
set early [file join $scratch early.txt]
write_trace $early 4096 {$s <= 1024 ? -3 : 2} {$s >= 512 ? 70 + ($s / 256) % 2 : 66}
lassign [training_trace::convergence [training_trace::read $early 4096] 4096] converged outside
check "offset1 outside until symbol 1024 converges at 1280" {$converged == 1280 && $outside eq "offset1"}

# one code outside the second half's range is within the band
set near [file join $scratch near.txt]
write_trace $near 4096 {$s <= 1024 ? 1 : 2} {70}
lassign [training_trace::convergence [training_trace::read $near 4096] 4096] converged outside
check "a trim one code off is within its band from the first row" {$converged == 256 && $outside eq "none"}

# rows after the run, as a run on after the training writes them, are left out
set held [file join $scratch held.txt]
write_trace $held 8192 {$s <= 1024 ? -3 : ($s > 4096 ? 9 : 2)} {70}
lassign [training_trace::convergence [training_trace::read $held 4096] 4096] converged outside
check "rows past the run leave the band alone" {$converged == 1280 && $outside eq "offset1"}

# faults in the trace fail
check "a missing trace fails" {[raises {training_trace::read [file join $scratch none.txt] 4096} "*no trace*"]}
set bad [file join $scratch bad.txt]
write_trace $bad 2048 {0} {64}
check "a trace that ends before the run fails" {[raises {training_trace::read $bad 4096} "*ends at symbol 2048*"]}
write_trace $bad 4096 {0} {64} "4352 6 1 0 0 0 0 64 64 6x 64 0 256 0 0\n"
check "a garbled number fails" {[raises {training_trace::read $bad 8192} "*line 18*not 15 whole numbers*"]}
write_trace $bad 4096 {0} {64} "4352 6 1 0 0 0 0 64 64 64 64 0 256 0\n"
check "a short row fails" {[raises {training_trace::read $bad 8192} "*line 18*"]}
write_trace $bad 4096 {0} {64} "4096 6 1 0 0 0 0 64 64 64 64 0 256 0 0\n"
check "a row that does not follow on fails" {[raises {training_trace::read $bad 8192} "*does not follow on*"]}
set handle [open $bad w]
puts $handle "256 4 1 0 0 0 0 64 64 64 64 0 256 0 0"
close $handle
check "a trace without its header fails" {[raises {training_trace::read $bad 256} "*trace header*"]}
check "a run length that is not a count fails" {[raises {training_trace::read $known 4096.5} "*not a symbol count*"]}

file delete -force $scratch
finish training_trace_test
