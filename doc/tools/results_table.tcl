#!/usr/bin/env tclsh
# Results table of every row at every corner

package require csv

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/tools/results_table.tcl build/signoff/seaglass_rx/spec/values.csv"
    exit 2
}
set path [lindex $argv 0]

# bench of each row, from the figure names of the limits and the configuration
foreach config {signoff/seaglass_rx.limits.toml signoff/seaglass_rx.toml} {
    set handle [open $config r]
    set name {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^name = "([^"]+)"} $line -> found]} {
            set name $found
        } elseif {[regexp {^figure = "([a-z_]+)\.} $line -> bench] && $name ne {}} {
            set bench_of($name) $bench
        }
    }
    close $handle
}
if {![file readable $path]} {
    puts stderr "results_table: no file $path"
    exit 1
}

# read the rows, keeping their order
set handle [open $path r]
set header [csv::split [gets $handle]]
if {$header ne {row where value unit netlist}} {
    puts stderr "results_table: unexpected header in $path: $header"
    exit 1
}
set rows {}
set corners {tt ss_hot ss_cold ff_hot ff_cold}
while {[gets $handle line] >= 0} {
    if {$line eq {}} {
        continue
    }
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        puts stderr "results_table: unparsed line in $path: $line"
        exit 1
    }
    lassign $fields row where value unit netlist
    lassign [split $where] corner wire
    if {$wire eq {}} {
        set wire wire=1
    }
    if {$corner ni $corners} {
        puts stderr "results_table: unknown corner in $path: $line"
        exit 1
    }
    set key "$row $wire"
    if {$key ni $rows} {
        lappend rows $key
    }
    if {$value eq {}} {
        set value "not measured"
    }
    set cell($key,$corner) $value
    set units($key) $unit
    if {![info exists bench_of($row)]} {
        puts stderr "results_table: row $row has no figure in the limits or the configuration"
        exit 1
    }
    # the model bench runs the C++ model on the schematic's block runs
    if {$bench_of($row) eq "model"} {
        set source($key) "model on the $netlist"
    } elseif {$netlist eq "configured"} {
        set source($key) "RTL, $bench_of($row) bench, no transistor corner"
    } else {
        set source($key) "$netlist, $bench_of($row) bench"
    }
}
close $handle
if {[llength $rows] == 0} {
    puts stderr "results_table: no rows in $path"
    exit 1
}

# one line a row and wire factor
puts "| row | wire | unit | [join $corners { | }] | from |"
puts "|[string repeat {---|} [expr {[llength $corners] + 4}]]"
foreach key $rows {
    lassign $key row wire
    set line "| $row | [string map {wire= {}} $wire] | $units($key) |"
    foreach corner $corners {
        if {[info exists cell($key,$corner)]} {
            append line " $cell($key,$corner) |"
        } else {
            append line " |"
        }
    }
    append line " $source($key) |"
    puts $line
}
