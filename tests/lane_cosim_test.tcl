# Lane co-simulation tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib lane_cosim.tcl]
set scratch [file join /tmp lane_cosim_test.[pid]]
file mkdir $scratch

# run the logic on a digital stream; return each copy's counter log
proc run_stream {name parameters} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set command [list iverilog -g2012 -s lane_cosim_stimulus -o [file join $folder run.vvp]]
    dict for {key value} $parameters {
        lappend command -Plane_cosim_stimulus.$key=$value
    }
    lappend command [file join $root tests cases lane_cosim_stimulus.sv] \
        [file join $root benches lib lane_cosim.sv] {*}[glob -directory [file join $root rtl] *.sv]
    exec {*}$command 2>@1
    set here [pwd]
    cd $folder
    exec vvp -n run.vvp
    cd $here
    puts "lane cosim: ran $name"
    return $folder
}

# first logged edge at which a copy's errors are above zero
proc first_error {path} {
    foreach row [lane_cosim::read_counts $path] {
        if {[lindex $row 5] > 0} {
            return [lindex $row 0]
        }
    }
    return -1
}

# a clean stream: the three copies count every bit after the clear, with no error
set clean [run_stream clean {FIRST_RISE 1500 CLEAR_AT 9000}]
foreach copy {nominal early late} {
    lassign [lane_cosim::final_counts [file join $clean counts_$copy.txt] 50000] bits errors sync state
    check "clean stream, $copy copy at the check" {$state == 6 && $sync == 1}
    check "clean stream, $copy copy has no error" {$errors == 0}
    check "clean stream, $copy copy counts whole words" {$bits > 0 && $bits % 32 == 0}
}

# The bench's latency: a symbol flipped at the end of a word shows on the edge 3875 ps after
# its sampling, and one flipped a symbol later shows a word later.
set edges [lmap row [lane_cosim::read_counts [file join $clean counts_nominal.txt]] {expr {[lindex $row 0] - 10}}]
set edge [lindex $edges 12]
set last [expr {($edge - $lane_cosim::latency - 1500 - 250) / 125}]
check "latency puts a whole symbol on the edge" {($edge - $lane_cosim::latency - 1500 - 250) % 125 == 0}
set at_edge [run_stream last [list FIRST_RISE 1500 CLEAR_AT 5500 FLIP $last]]
set after_edge [run_stream next [list FIRST_RISE 1500 CLEAR_AT 5500 FLIP [expr {$last + 1}]]]
check "a word's last symbol is counted on its edge" {[first_error [file join $at_edge counts_nominal.txt]] == $edge + 10}
check "the next symbol is counted a word later" {[first_error [file join $after_edge counts_nominal.txt]] == $edge + 2010}

# garbled and missing logs fail
set garbled [file join $scratch garbled.txt]
set handle [open $garbled w]
puts $handle "# time_ps word state sync bits errors peak offset0 gain0 c_main\n100 1 6 1 32 x 0 0 64 256"
close $handle
check "garbled counter log fails" {[raises {lane_cosim::read_counts $garbled} "*garbled*"]}
check "missing counter log fails" {[raises {lane_cosim::read_counts [file join $scratch none.txt]} "*no counter log*"]}
check "no count before the stop fails" {[raises {lane_cosim::final_counts [file join $clean counts_nominal.txt] 10} "*no word counted*"]}

file delete -force $scratch
finish "lane cosim"
