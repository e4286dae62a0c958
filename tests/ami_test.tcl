# AMI receiver tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib ami_view.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ami_test.[pid]]
file mkdir $scratch

# build the library from source
puts "ami_test: building the AMI library"
set sources [concat [lmap name {seaglass_rx_ami receiver front} {file join $root model ami $name.cpp}] \
    [lmap name {params analog logic measure} {file join $root model $name.cpp}]]
set library [file join $scratch seaglass_rx_ami.so]
set status [catch {exec g++ -std=c++17 -O2 -fPIC -shared -o $library {*}$sources 2>@1} output]
check "the AMI library builds" {$status == 0}
if {$status} {
    puts $output
    finish ami_test
}
set symbols [exec nm -D $library]
foreach name {AMI_Init AMI_GetWave AMI_Close} {
    check "the library exports $name" {[regexp -line "\\sT $name$" $symbols]}
}

# library and load, through pyibis-ami
set python [file join $root build venv bin python]
check "the build's Python with pyibis-ami is present" {[file executable $python]}
if {[file executable $python]} {
    set status [catch {exec $python [file join $root tests ami_check.py] $library $scratch 2>@1} output]
    set lines 0
    foreach line [split $output \n] {
        if {[regexp {^(pass|FAIL)  (.*)$} $line -> verdict name]} {
            incr lines
            check "ami_check: $name" {$verdict eq "pass"}
        } elseif {[string match "ami_check:*" $line]} {
            puts $line
        }
    }
    check "ami_check ran and ended cleanly" {$lines > 25 && !$status}
}

# lane side: error, IBIS column, stream file, held values
puts "ami_test: lane side"
check "an AMI eye of 55 mV on the lane's 50 mV is 10 % off" {abs([ami_view::error_pct 55 50] - 10.0) < 1e-9}
check "an AMI eye of 45 mV on the lane's 50 mV is 10 % off" {abs([ami_view::error_pct 45 50] - 10.0) < 1e-9}
check "the lane's 50 mV against an AMI eye of 55 mV is 9.09 % off" {abs([ami_view::error_pct 50 55] - 9.0909) < 1e-3}
check "a closed lane eye refuses the error" {[raises {ami_view::error_pct 10 0} "*not open*"]}
check "a garbled eye refuses the error" {[raises {ami_view::error_pct x 50} "*not a number*"]}
check "slow and fast corners read the slow and fast IBIS columns" \
    {[ami_view::ibis_column ss_hot] eq "slow" && [ami_view::ibis_column ss_cold] eq "slow" && [ami_view::ibis_column ff_cold] eq "fast"}
check "an unknown corner has no IBIS column" {[raises {ami_view::ibis_column xx} "*no IBIS column*"]}

lassign [stimulus::pwl_pair {0 3 1} 125e-12 25e-12 100e-12 0.0] pwl_p pwl_n
set stream [file join $scratch stream_lane.txt]
ami_view::write_stream $stream {0 3 1} 125e-12 100e-12 $pwl_p $pwl_n
set handle [open $stream r]
set text [read $handle]
close $handle
regexp -line {^pwl (.*)$} $text -> pairs
set values [lmap {t v} $pairs {set v}]
check "the stream file holds the differential source, -0.4 to 0.4 V" \
    {[lindex $values 0] == 0 && abs([lindex $values 2] + 0.4) < 1e-6 && abs(max(0, [lindex $values 4]) - 0.4) < 1e-6}
check "a garbled PWL refuses the stream file" \
    {[raises {ami_view::write_stream $stream {0} 125e-12 100e-12 "pwl(1p x)" $pwl_n} "*garbled*"]}

set held [file join $scratch held.txt]
set handle [open $held w]
puts $handle "# held\n1e-9 0.1 3\n2e-9 -0.1 0"
close $handle
check "held values read as symbol and value" {[ami_view::read_held $held 2] eq {{3 0.1} {0 -0.1}}}
check "a short held file is refused" {[raises {ami_view::read_held $held 3} "*not 3*"]}
set handle [open $held w]
puts $handle "1e-9 0.1 5"
close $handle
check "a held file with symbol 5 is refused" {[raises {ami_view::read_held $held 1} "*garbled*"]}
check "a missing IBIS file fails the comparison" {[raises {ami_view::ibis_load [file join $scratch none.ibs] tt} "*no IBIS file*"]}
set load [ami_view::ibis_load [file join $root tests cases ami_standin.ibs] ss_hot]
check "the stand-in pin at ss_hot reads 180 fF and 40 ohm" \
    {abs([dict get $load c_comp] - 180e-15) < 1e-18 && abs([dict get $load r_term] - 40) < 1e-6}
set handle [open [file join $root tests cases ami_standin.ibs] r]
set text [read $handle]
close $handle
foreach {name map} {no_executable {"Executable  Linux_gcc_64  seaglass_rx_ami.so  seaglass_rx_ami.ami\n" ""}
        other_library {"seaglass_rx_ami.so" "other_ami.so"}} {
    set path [file join $scratch $name.ibs]
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
    close $handle
    check "an IBIS pin with $name fails the comparison" {[raises {ami_view::ibis_load $path tt} "*Algorithmic Model*"]}
}
check "an IBIS pin naming another library fails for that reason" \
    {[raises {ami_view::ibis_load [file join $scratch other_library.ibs] tt} "*does not name seaglass_rx_ami.so*"]}

file delete -force $scratch
finish ami_test
