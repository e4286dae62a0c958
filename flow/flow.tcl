# Logic flow driver

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stages {synth floorplan place cts route finish}
    variable stock [expr {[info exists ::env(FLOW_HOME)] ? [file normalize $::env(FLOW_HOME)] : ""}]

    # Floorplan, placement and routing. A site of padding on each side of every cell cuts the
    # pin access of global routing from minutes to seconds. Detailed routing takes the access
    # points that global routing stored (-no_pin_access), which holds only while no cell is
    # added or moved after global routing's pin access (no incremental repair, no diodes).
    variable settings {
        CORE_UTILIZATION 35
        CORE_ASPECT_RATIO 1
        CORE_MARGIN 2
        PLACE_DENSITY 0.45
        CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 1
        CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1
        DETAILED_ROUTE_ARGS {-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access}
        HOLD_SLACK_MARGIN 15
        ABC_AREA 1
        REMOVE_ABC_BUFFERS 1
        SKIP_LAST_GASP 1
        TNS_END_PERCENT 5
        SKIP_CTS_REPAIR_TIMING 1
        SKIP_INCREMENTAL_REPAIR 1
        GPL_TIMING_DRIVEN 0
        SKIP_REPORT_METRICS 1
    }
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Copy the stock flow into the run folder, write its configuration, and return the make
# command that runs it there
proc flow::prepare {work threads} {
    variable root
    variable settings
    set tools [dict create]
    foreach {tool variable_name} {make {} yosys YOSYS_EXE openroad OPENROAD_EXE sta OPENSTA_EXE} {
        set path [auto_execok $tool]
        if {$path eq ""} {
            fail "$tool is not installed"
        }
        if {$variable_name ne ""} {
            dict set tools $variable_name [lindex $path 0]
        }
    }
    if {![file executable /usr/bin/time]} {
        fail "/usr/bin/time is not installed"
    }
    variable stock
    if {$stock eq "" || ![file readable [file join $stock Makefile]]} {
        fail "FLOW_HOME does not hold the OpenROAD flow"
    }
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $sources] == 0} {
        fail "no RTL in [file join $root rtl]"
    }
    foreach name {rx_logic.sdc pre_cts.tcl post_cts.tcl} {
        if {![file readable [file join $root flow $name]]} {
            fail "missing [file join $root flow $name]"
        }
    }

    # copy the flow, and link the platforms, which it only reads
    set work [file normalize $work]
    set copy [file join $work orfs]
    file delete -force $copy
    file mkdir $copy
    foreach part {Makefile scripts util} {
        file copy [file join $stock $part] [file join $copy $part]
    }
    file link -symbolic [file join $copy platforms] [file join $stock platforms]

    # Take the constraints and the hooks into the run folder, because make would start the
    # run again from synthesis if the project's copy changed while it runs.
    foreach name {rx_logic.sdc pre_cts.tcl post_cts.tcl} {
        file copy -force [file join $root flow $name] [file join $work $name]
    }

    # write the design's configuration
    set config [file join $work config.mk]
    set handle [open $config w]
    puts $handle "export PLATFORM = asap7"
    puts $handle "export DESIGN_NAME = rx_logic"
    puts $handle "export DESIGN_NICKNAME = rx_logic"
    puts $handle "export VERILOG_FILES = [join $sources { }]"
    puts $handle "export SDC_FILE = [file join $work rx_logic.sdc]"
    puts $handle "export SYNTH_HDL_FRONTEND = slang"
    puts $handle "export CORNER = WC"
    puts $handle "export CORNERS = slow fast"
    puts $handle {export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)}
    puts $handle {export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)}
    puts $handle "export PRE_CTS_TCL = [file join $work pre_cts.tcl]"
    puts $handle "export POST_CTS_TCL = [file join $work post_cts.tcl]"
    foreach {name value} $settings {
        puts $handle "export $name = $value"
    }
    close $handle

    # Name the tools on the path, because the copy looks for them beside itself. Yosys's
    # abc hangs where TMPDIR is long.
    set ::env(FLOW_HOME) $copy
    set ::env(TMPDIR) /tmp
    set command [list make -C $copy DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$threads \
        FLOW_HOME=$copy]
    dict for {variable_name path} $tools {
        lappend command $variable_name=$path
    }
    return $command
}

# Run one stage of the flow; return its wall and CPU seconds
proc flow::run_stage {make work stage} {
    set log [file join $work make_$stage.log]
    set times [file join $work time_$stage.txt]
    file delete $times
    puts "flow: running $stage"
    if {[catch {exec /usr/bin/time -f "%e %U %S" -o $times {*}$make $stage >& $log}]} {
        fail "$stage failed, see $log"
    }
    set handle [open $times]
    set fields [split [string trim [read $handle]]]
    close $handle
    lassign $fields wall user system
    if {[llength $fields] != 3 || ![string is double -strict $wall] || ![string is double -strict $user]
            || ![string is double -strict $system]} {
        fail "unreadable times in $times"
    }
    set cpu [expr {$user + $system}]
    puts [format "flow: %s done in %.0f s, %.1f CPU minutes" $stage $wall [expr {$cpu / 60.0}]]
    return [list $wall $cpu]
}

# Run the stages up to the last one named
proc flow::run {work threads {last finish}} {
    variable stages
    set make [prepare $work $threads]
    set wall 0.0
    set cpu 0.0
    foreach stage $stages {
        lassign [run_stage $make $work $stage] stage_wall stage_cpu
        set wall [expr {$wall + $stage_wall}]
        set cpu [expr {$cpu + $stage_cpu}]
        if {$stage eq $last} {
            break
        }
    }
    puts [format "flow: %.0f s, %.1f CPU minutes on %d threads" $wall [expr {$cpu / 60.0}] $threads]
}

# run on its own: tclsh flow/flow.tcl WORK ?THREADS? ?LAST_STAGE?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 3} {
        puts stderr "usage: tclsh flow/flow.tcl WORK ?THREADS? ?LAST_STAGE?"
        exit 2
    }
    lassign $::argv work threads last
    if {$threads eq ""} {
        set threads 4
    }
    if {$last eq ""} {
        set last finish
    }
    if {$last ni $flow::stages} {
        flow::fail "unknown stage $last"
    }
    flow::run $work $threads $last
}
