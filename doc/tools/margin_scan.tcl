#!/usr/bin/env tclsh
# Margin scan against the wire factor

package require csv

namespace eval margin_scan {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable usage "usage: tclsh doc/tools/margin_scan.tcl \[-output FILE\] \[-printed SIM_OUTPUT\]... -command TEXT... VALUES_CSV..."
}

proc margin_scan::fail {message} {
    puts stderr "margin_scan: $message"
    exit 1
}

# read corners, row figures and limits, bench names
proc margin_scan::read_configuration {} {
    variable root
    set corners {}
    set figure_of [dict create]
    set limit_of [dict create]
    set benches {}
    foreach name {signoff/seaglass_rx.limits.toml signoff/seaglass_rx.toml} {
        set path [file join $root $name]
        if {![file readable $path]} {
            fail "no configuration $path"
        }
        set handle [open $path r]
        set table {}
        set entry {}
        foreach line [split [read $handle] \n] {
            if {[regexp {^\[\[?([a-z_]+)\]?\]} $line -> table]} {
                set entry {}
            } elseif {[regexp {^name = "([^"]+)"} $line -> entry]} {
                if {$table eq "corner"} {
                    lappend corners $entry
                } elseif {$table eq "bench"} {
                    lappend benches $entry
                }
            } elseif {$table eq "spec" && [regexp {^figure = "([^"]+)"} $line -> figure]} {
                dict set figure_of $entry $figure
            } elseif {$table eq "spec" && [regexp {^(min|max) = (\S+)} $line -> side bound]} {
                set word [expr {$side eq "min" ? "at least" : "at most"}]
                dict set limit_of $entry "$word $bound"
            }
        }
        close $handle
    }
    if {[llength $corners] == 0 || [dict size $figure_of] == 0} {
        fail "no corners or rows found in the configuration"
    }
    return [dict create corners $corners figure_of $figure_of limit_of $limit_of benches $benches]
}

# Split a place such as "ss_hot wire=2.0", "ss_hot" or "ss_hot_wire_2" into corner and wire factor.
# A place without a wire factor is at the corner's own, which is 1 at every corner.
proc margin_scan::parse_where {where corners context} {
    set words [split [string trim $where]]
    set corner [lindex $words 0]
    set wire 1
    if {[regexp {^(.+)_wire_([0-9.eE+-]+)$} $corner -> base factor]} {
        set corner $base
        set wire $factor
    }
    foreach word [lrange $words 1 end] {
        if {[regexp {^wire=(\S+)$} $word -> factor]} {
            set wire $factor
        } elseif {$word eq ""} {
            continue
        } else {
            fail "$context: '$word' is not the wire factor, and the scan is against the wire factor alone"
        }
    }
    if {$corner ni $corners} {
        fail "$context: unknown corner '$corner'"
    }
    if {![string is double -strict $wire]} {
        fail "$context: wire factor '$wire' is not a number"
    }
    return [list $corner [format %g $wire]]
}

proc margin_scan::unit_of {name} {
    foreach {suffix unit} {_pj_per_bit pJ/bit _ghz GHz _ps ps _mv mV _ff fF _fj fJ _pct % _ua uA _db dB _v V} {
        if {[string match *$suffix $name]} {
            return $unit
        }
    }
    return ""
}

# Keep one value a point. A row's value has more digits than the printed one, so it wins,
# and any two that differ beyond printing are an error.
proc margin_scan::store {dataVar figure corner wire value unit source rows context} {
    upvar 1 $dataVar data
    set key [list $figure $corner $wire]
    if {[dict exists $data values $key]} {
        set held [dict get $data values $key]
        if {[string is double -strict $held] && [string is double -strict $value]} {
            set scale [expr {max(abs($held), abs($value), 1e-12)}]
            if {abs($held - $value) / $scale > 1e-4} {
                fail "$context: $figure at $corner wire $wire is $value here and $held elsewhere"
            }
        } elseif {$held ne $value} {
            fail "$context: $figure at $corner wire $wire is $value here and $held elsewhere"
        }
    }
    if {![dict exists $data values $key] || [dict get $data precise $key] == 0} {
        dict set data values $key $value
        dict set data precise $key [expr {$rows ne "printed"}]
    }
    if {$figure ni [dict get $data figures]} {
        dict lappend data figures $figure
        dict set data unit $figure $unit
        dict set data source $figure $source
        dict set data rows $figure {}
    }
    if {$rows ne "printed" && $rows ni [dict get $data rows $figure]} {
        dict set data rows $figure [concat [dict get $data rows $figure] [list $rows]]
    }
}

# read a values.csv of signoff sim or signoff run
proc margin_scan::read_values {dataVar path configuration} {
    upvar 1 $dataVar data
    if {![file readable $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    if {$header eq ""} {
        close $handle
        fail "no rows in $path"
    }
    if {[csv::split $header] ne {row where value unit netlist}} {
        close $handle
        fail "unexpected header in $path: $header"
    }
    set count 0
    set number 1
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set context "$path line $number"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            close $handle
            fail "$context: cannot parse '$line'"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $configuration figure_of $row]} {
            close $handle
            fail "$context: row $row has no figure in the limits or the configuration"
        }
        if {$value ne "" && ![string is double -strict $value]} {
            close $handle
            fail "$context: value '$value' is not a number"
        }
        lassign [parse_where $where [dict get $configuration corners] $context] corner wire
        set figure [dict get $configuration figure_of $row]
        set bench [lindex [split $figure .] 0]
        if {$bench eq "model"} {
            set source "model on the $netlist"
        } else {
            set source "$netlist, $bench bench"
        }
        store data $figure $corner $wire $value $unit $source $row $context
        incr count
    }
    close $handle
    if {$count == 0} {
        fail "no rows in $path"
    }
    puts "margin_scan: read $count values from $path"
}

# read the printout of signoff sim
proc margin_scan::read_printed {dataVar path configuration} {
    upvar 1 $dataVar data
    if {![file readable $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set netlist {}
    set runs {}
    set failed {}
    set number 0
    foreach line $lines {
        incr number
        set context "$path line $number"
        if {[string trim $line] eq "" || [string match "row *" $line]} {
            continue
        }
        if {[regexp {^Not a sign-off\. (\S+)} $line -> word]} {
            switch -- $word {
                Schematic {set netlist schematic}
                Configured {set netlist configured}
                default {set netlist layout}
            }
            continue
        }
        if {![regexp {^(\S+) ([^:]+): (.*)$} $line -> bench where text]
                || $bench ni [dict get $configuration benches]} {
            fail "$context: cannot parse '$line'"
        }
        set where [string map {" mismatch" ""} $where]
        lassign [parse_where $where [dict get $configuration corners] $context] corner wire
        set truncated 0
        if {[regexp {^(.*) and ([0-9]+) more$} $text -> text more]} {
            set truncated $more
        }
        if {![regexp {^[a-z_0-9]+=} $text]} {
            lappend failed [list $bench $corner $wire $text]
            puts stderr "margin_scan: run failed, $bench at $corner wire $wire: $text"
            continue
        }
        set figures {}
        foreach item [split $text ,] {
            if {![regexp {^\s*([a-z_0-9]+)=(\S+)$} $item -> name value]} {
                fail "$context: cannot parse '$item'"
            }
            if {$value eq "none"} {
                set value ""
            } elseif {![string is double -strict $value]} {
                fail "$context: $name=$value is not one value a point"
            }
            lappend figures $name $value
        }
        lappend runs [list $bench $corner $wire $figures $truncated $context]
    }
    if {[llength $runs] == 0 && [llength $failed] == 0} {
        fail "no figures in $path"
    }
    if {$netlist eq ""} {
        fail "$path has no closing line from signoff sim, so the run may have been cut short"
    }
    foreach run $runs {
        lassign $run bench corner wire figures truncated context
        if {$bench eq "model"} {
            set source "model on the $netlist"
        } else {
            set source "$netlist, $bench bench"
        }
        foreach {name value} $figures {
            store data $bench.$name $corner $wire $value [unit_of $name] $source printed $context
        }
        if {$truncated > 0} {
            dict lappend data truncated "$bench at $corner wire $wire ($truncated figures)"
        }
    }
    foreach run $failed {
        dict lappend data failed $run
    }
    puts "margin_scan: read [llength $runs] runs from $path, [llength $failed] failed"
}

# gather every input
proc margin_scan::gather {arguments output} {
    variable usage
    set configuration [read_configuration]
    set data [dict create figures {} values {} precise {} unit {} source {} rows {} truncated {} failed {}]
    set commands {}
    set files {}
    set printed {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -command - -printed - -output {
                if {[llength $arguments] == 0} {
                    fail "$word needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                switch -- $word {
                    -command {lappend commands $value}
                    -printed {lappend printed $value}
                    -output {set output $value}
                }
            }
            default {
                if {[string match -* $word]} {
                    fail "unknown option $word\n$usage"
                }
                lappend files $word
            }
        }
    }
    if {[llength $files] == 0} {
        fail "at least one values.csv is needed\n$usage"
    }
    foreach path $files {
        read_values data $path $configuration
    }
    foreach path $printed {
        read_printed data $path $configuration
    }
    dict set data commands $commands
    dict set data output $output
    dict set data inputs [concat $files $printed]
    dict set data configuration $configuration
    return $data
}

proc margin_scan::wires {data corner} {
    set found {}
    foreach run [dict get $data failed] {
        lassign $run bench where wire
        if {$where eq $corner && $wire ni $found} {
            lappend found $wire
        }
    }
    dict for {key value} [dict get $data values] {
        lassign $key figure where wire
        if {$where eq $corner && $wire ni $found} {
            lappend found $wire
        }
    }
    return [lsort -real $found]
}

proc margin_scan::limits {data figure} {
    set words {}
    foreach row [dict get $data rows $figure] {
        set limit ""
        if {[dict exists $data configuration limit_of $row]} {
            set limit " [dict get $data configuration limit_of $row]"
        }
        lappend words "$row$limit"
    }
    return [join $words ", "]
}

proc margin_scan::failed {data figure corner wire} {
    foreach run [dict get $data failed] {
        if {[lrange $run 0 2] eq [list [lindex [split $figure .] 0] $corner $wire]} {
            return 1
        }
    }
    return 0
}

# write the table, one section a corner
proc margin_scan::write_table {data} {
    variable usage
    set path [dict get $data output]
    if {[llength [dict get $data commands]] == 0} {
        fail "name the command that made the values with -command\n$usage"
    }
    set lines {}
    lappend lines "# Margin scan against the wire factor" ""
    lappend lines "Every figure below comes from the schematic (leaf netlists from xschem, no layout) with the estimated wire loads of the Seaglass-rx architecture, section \"Stated loads and variation\"."
    lappend lines "The wire factor scales the T/H output's load to its 15 comparators (6 fF x cfac x wire a side) and the clock buffer outputs (8 fF x cfac x wire a phase), and the benches that draw mismatch use the named seed alder."
    lappend lines "A figure that a row of the specification holds is given with that row and its limit, and the other figures are those that the benches printed."
    lappend lines "" "The values were made by:" ""
    foreach command [dict get $data commands] {
        lappend lines "- `$command`"
    }
    lappend lines "" "They were read from [join [lmap input [dict get $data inputs] {string cat ` $input `}] {, }]."
    set revision unknown
    catch {set revision [exec git -C $margin_scan::root rev-parse --short HEAD]}
    lappend lines "This page was written by `doc/tools/margin_scan.tcl` from those files, in a tree at revision $revision."
    if {[llength [dict get $data truncated]] > 0} {
        lappend lines "" "signoff sim prints at most 30 figures a run, so these runs lack some printed figures: [join [dict get $data truncated] {, }]."
    }
    set written 0
    foreach corner [dict get $data configuration corners] {
        set wires [wires $data $corner]
        if {[llength $wires] == 0} {
            continue
        }
        lappend lines "" "## $corner" ""
        lappend lines "| figure | unit | [join [lmap wire $wires {string cat "wire $wire"}] { | }] | rows and limits | from |"
        lappend lines "|[string repeat {---|} [expr {[llength $wires] + 4}]]"
        foreach figure [dict get $data figures] {
            set cells {}
            set any 0
            foreach wire $wires {
                set key [list $figure $corner $wire]
                if {[dict exists $data values $key]} {
                    set value [dict get $data values $key]
                    if {$value eq ""} {
                        set value "not measured"
                    } else {
                        set value [format %.5g $value]
                    }
                    set any 1
                } elseif {[failed $data $figure $corner $wire]} {
                    set value "run failed"
                    set any 1
                } else {
                    set value ""
                }
                lappend cells $value
            }
            if {!$any} {
                continue
            }
            lappend lines "| $figure | [dict get $data unit $figure] | [join $cells { | }] | [limits $data $figure] | [dict get $data source $figure] |"
            incr written
        }
    }
    if {$written == 0} {
        fail "no figure to tabulate"
    }
    if {[llength [dict get $data failed]] > 0} {
        lappend lines "" "## Failed runs" "" "| bench | corner | wire | message |" "|---|---|---|---|"
        foreach run [dict get $data failed] {
            lassign $run bench corner wire text
            lappend lines "| $bench | $corner | $wire | [string map {| \\|} $text] |"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "margin_scan: wrote $written lines of figures to $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    margin_scan::write_table [margin_scan::gather $argv [file join $margin_scan::root doc margin_scan.md]]
}
