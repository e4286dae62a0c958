# Flow bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench_common.tcl]
source [file join $root benches lib flow_reports.tcl]
source [file join $root flow flow.tcl]
set bench::name flow

# Give OpenROAD eight threads, because the flow starts last in CI and routes alone once the
# other benches end. Don't take the count from nproc, which reads the OMP_NUM_THREADS of 1 that
# signoff gives its jobs.
set threads 8
if {[info exists env(FLOW_THREADS)]} {
    set threads $env(FLOW_THREADS)
    if {![string is integer -strict $threads] || $threads < 1} {
        bench::fail "FLOW_THREADS is '$threads'"
    }
}

# Run OpenSTA on one corner of a database and return what it printed
proc sta_run {mode libraries database sdc {spef {}}} {
    global root work
    set ::env(FLOW_STA_MODE) $mode
    set ::env(FLOW_STA_LIBS) $libraries
    set ::env(FLOW_STA_DB) $database
    set ::env(FLOW_STA_SDC) $sdc
    set ::env(FLOW_STA_SPEF) $spef
    set log [file join $work sta_[file rootname [file tail $database]]_$mode.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
            [file join $root benches lib flow_sta.tcl] >& $log} message]} {
        bench::fail "OpenSTA failed on $database, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Read a report that the flow must have written
proc report_text {path} {
    if {![file readable $path]} {
        bench::fail "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set work [file normalize [bench::require_env SIGNOFF_DIR]]
file mkdir $work
set make [flow::prepare $work $threads]
set results [file join $work results asap7 rx_logic base]
set reports [file join $work reports asap7 rx_logic base]
puts "flow: OpenROAD on $threads threads in $work"

# take each corner's Liberty from the flow's own lists
set libraries [dict create]
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    bench::fail "the flow did not print its Liberty lists: $printed"
}
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$name: (.+)\$" $printed -> files] || [llength $files] == 0} {
        bench::fail "no $name in the flow's configuration"
    }
    foreach file $files {
        if {![file readable $file]} {
            bench::fail "missing Liberty $file"
        }
    }
    dict set libraries $corner $files
}

# synthesise
set wall 0.0
set cpu 0.0
lassign [flow::run_stage $make $work synth] stage_wall stage_cpu
set wall [expr {$wall + $stage_wall}]
set cpu [expr {$cpu + $stage_cpu}]
set stat [report_text [file join $reports synth_stat.txt]]
if {![regexp -line {^\s*(\d+)\s+\S+\s+cells$} $stat -> cells]} {
    bench::fail "no cell count in the synthesis report"
}
puts "flow: $cells cells after synthesis"

# Check the constraints on the synthesised netlist before placing it, because a register
# without a clock or an endpoint without a check leaves a slack that means nothing.
set text [sta_run check [dict get $libraries slow] [file join $results 1_synth.odb] \
    [file join $results 1_synth.sdc]]
if {[catch {flow_reports::constraint_problems $text word_clock} problems]} {
    bench::fail $problems
}
# Stop after synthesis on any problem. The count is printed as the bench's first figure, and
# the routing and slack figures are left out, so their rows fail for want of a value.
puts "constraint_problems = [llength $problems]"
if {[llength $problems] > 0} {
    foreach line $problems {
        puts "flow: $line"
    }
    puts "flow: the constraints have [llength $problems] problems, so the flow stops after synthesis and prints no routing or slack figure"
    bench::print_cpu_minutes
    exit 0
}
puts "flow: constraints checked, every register clocked and every endpoint timed"

# place, build the clock tree, route and finish
foreach stage {floorplan place cts route finish} {
    lassign [flow::run_stage $make $work $stage] stage_wall stage_cpu
    set wall [expr {$wall + $stage_wall}]
    set cpu [expr {$cpu + $stage_cpu}]
}
puts [format "flow: whole flow %.0f s, %.1f CPU minutes on %d threads" $wall [expr {$cpu / 60.0}] $threads]

# count routing violations
if {[catch {flow_reports::route_violations [report_text [file join $reports 5_route_drc.rpt]]} \
        violations]} {
    bench::fail $violations
}

# time the routed design at each corner alone
foreach corner {slow fast} {
    set text [sta_run slack [dict get $libraries $corner] [file join $results 6_final.odb] \
        [file join $results 6_final.sdc] [file join $results 6_final.spef]]
    if {[catch {flow_reports::corner_slack $text} slack]} {
        bench::fail $slack
    }
    if {[regexp -line {^die (\S+) (\S+) um$} $text -> width height]} {
        set die "$width x $height um"
    }
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner \
        [dict get $slack setup] [dict get $slack hold]]
    set worst($corner) [flow_reports::worst_slack $slack]
}
if {[info exists die]} {
    puts "flow: die $die"
}

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.4f" $worst(slow)]
puts [format "slack_fast_ns = %.4f" $worst(fast)]
bench::print_cpu_minutes
