# Logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench_common.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc elapsed {started} {
    return [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Run a command from the project root, echo what it prints as it runs, and return its lines.
# Lines that match no pattern end the bench, as does a non-zero exit.
proc stream {what command patterns} {
    global root
    set here [pwd]
    cd $root
    if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
        cd $here
        fail "cannot start $what: $pipe"
    }
    cd $here
    set lines {}
    while {[gets $pipe line] >= 0} {
        set known 0
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            catch {close $pipe}
            fail "$what printed a line it should not: $line"
        }
        if {[string match "logic: *" $line] || [string match "reset_test: *" $line]} {
            puts $line
        }
        lappend lines $line
    }
    if {[catch {close $pipe} message]} {
        fail "$what failed: $message"
    }
    return $lines
}

# Take the one whole number printed after a label
proc figure {lines pattern what} {
    set found {}
    foreach line $lines {
        if {[regexp -- $pattern $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "expected one $what line, found [llength $found]"
    }
    return [lindex $found 0]
}

# check the tools and files
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work
foreach tool {verilator iverilog vvp g++ make} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# Icarus 12 never finishes the reset test here, as it widens constant selects in always_comb
# blocks to whole vectors
catch {exec iverilog -V 2>@1} banner
set banner [lindex [split $banner \n] 0]
if {![regexp {version (\d+)\.} $banner -> major] || $major < 13} {
    fail "the reset test needs Icarus 13 or later, found '$banner'"
}
set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    fail "no RTL in [file join $root rtl]"
}
set model [file join $root model]
set harness [lmap file {rx_logic_bench.cpp logic_loop.cpp logic_measure.cpp} {file join $root tb $file}]
set cases [file join $root tb logic_cases.txt]
set reset_test [file join $root tb rx_logic_reset_tb.sv]
foreach file [list {*}$harness $cases $reset_test] {
    if {![file readable $file]} {
        fail "missing $file"
    }
}

# build the Verilator bench with the model linked in
puts "logic: building the Verilator bench in $work"
set started [clock milliseconds]
set objects [file join $work verilator]
set build_log [file join $work verilator_build.log]
set command [list verilator --cc --exe --build -O2 -j 2 -Wno-fatal --top-module rx_logic \
    -Mdir $objects -o rx_logic_bench -CFLAGS "-O2 -std=c++17 -I$model -I[file join $root tb]" \
    {*}$sources {*}$harness \
    {*}[lmap part {params analog logic measure} {file join $model $part.cpp}]]
if {[catch {exec {*}$command >& $build_log} message]} {
    fail "Verilator build failed, see $build_log"
}
set bench [file join $objects rx_logic_bench]
if {![file executable $bench]} {
    fail "Verilator build left no $bench"
}
set warnings [llength [regexp -all -inline -line {^%Warning} [read [set handle [open $build_log]]]]]
close $handle
puts "logic: Verilator bench built in [elapsed $started] s, $warnings lint warnings"

# build the Icarus reset test
set started [clock milliseconds]
set reset_image [file join $work rx_logic_reset_tb.vvp]
set reset_log [file join $work iverilog_build.log]
if {[catch {exec iverilog -g2012 -s rx_logic_reset_tb -o $reset_image {*}$sources $reset_test >& $reset_log}]} {
    fail "Icarus build failed, see $reset_log"
}
puts "logic: Icarus reset test built in [elapsed $started] s"

# run the reset test
set started [clock milliseconds]
set lines [stream "the reset test" [list vvp -n $reset_image +mode=reset] \
    {{^reset_test: } {^reset_unknowns = \d+$} {\$finish called at }}]
set reset_unknowns [figure $lines {^reset_unknowns = (\d+)$} "reset_unknowns"]
puts "logic: reset test done in [elapsed $started] s"

# run the cases against the model
set started [clock milliseconds]
set lines [stream "the Verilator bench" [list $bench $root $cases] \
    {{^logic: } {^cases_run \d+$} {^failed_checks \d+$} {^listed_misses \d+$}}]
set cases_run [figure $lines {^cases_run (\d+)$} "cases_run"]
set failures [figure $lines {^failed_checks (\d+)$} "failed_checks"]
set misses [figure $lines {^listed_misses (\d+)$} "listed_misses"]
puts "logic: cases done in [elapsed $started] s"

puts "failures = $failures"
puts "listed_misses = $misses"
puts "cases = $cases_run"
puts "reset_unknowns = $reset_unknowns"
bench::print_cpu_minutes
