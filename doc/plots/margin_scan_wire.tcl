# Margins against the wire factor

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc tools margin_scan.tcl]

# figure, panel title and the limit drawn as a dashed line (empty for none)
set panels {
    lane.eye_min_mv             "smallest T/H eye (mV)"                  40
    lane.errors                 "lane bit errors in 256"                 0
    sndr.sndr_db                "sub-ADC SNDR (dB)"                      20
    model.pd_margin_mv          "peak-distortion margin (mV)"            20
    track_hold.track_bw_ghz     "T/H bandwidth (GHz), slow-corner limit" 12
    sub_adc.kick_diff_mv        "held value kick (mV)"                   2
    comparator.decision_ps      "comparator decision (ps)"               {}
    clock_buffer.ck_ckb_skew_ps "ck to ckb skew (ps)"                    {}
    clock_buffer.ckc_delay_ps   "ckc delay (ps)"                         {}
}
set corners {ss_hot ff_hot}
set colours {ss_hot "#c03020" ff_hot "#4060a0"}

set data [margin_scan::gather $argv [file join $root doc plots margin_wire.png]]
set png [dict get $data output]
foreach run [dict get $data failed] {
    lassign $run bench corner wire
    puts "margin_scan_wire: $bench failed at $corner wire $wire and has no point there"
}
set work [file join $root build margin_scan]
file mkdir $work

# write one data file a figure and corner
set drawn {}
foreach {figure title limit} $panels {
    set files {}
    foreach corner $corners {
        set points {}
        foreach wire [margin_scan::wires $data $corner] {
            set key [list $figure $corner $wire]
            if {[dict exists $data values $key] && [dict get $data values $key] ne ""} {
                lappend points "$wire [dict get $data values $key]"
            }
        }
        if {[llength $points] == 0} {
            continue
        }
        set path [file join $work [string map {. _} $figure]_$corner.txt]
        set handle [open $path w]
        puts $handle [join $points \n]
        close $handle
        lappend files $corner $path
    }
    if {[llength $files] == 0} {
        puts "margin_scan_wire: no value of $figure at [join $corners { or }], panel left out"
        continue
    }
    lappend drawn $figure $title $limit $files
    puts "margin_scan_wire: panel $figure at [join [dict keys $files] {, }]"
}
if {[llength $drawn] == 0} {
    margin_scan::fail "no margin has a value at [join $corners { or }]"
}

# lay the panels out three to a row
set count [expr {[llength $drawn] / 4}]
set columns [expr {min($count, 3)}]
set rows [expr {($count + 2) / 3}]
set factors {}
foreach corner $corners {
    set factors [concat $factors [margin_scan::wires $data $corner]]
}
set factors [lsort -real $factors]
set script [format {set terminal pngcairo size %d,%d font ",8" noenhanced
set output "%s"
set multiplot layout %d,%d title "Margins against the wire factor at ss_hot and ff_hot (schematic, estimated wire loads)"
set grid
set xlabel "wire factor"
set xrange [%g:%g]
set key below horizontal samplen 2
set offsets 0, 0, graph 0.15, graph 0.15
} [expr {260 * $columns}] [expr {50 + 230 * $rows}] $png $rows $columns \
    [expr {[lindex $factors 0] - 0.25}] [expr {[lindex $factors end] + 0.25}]]
foreach {figure title limit files} $drawn {
    append script "set title \"$title\"\n"
    set plots {}
    if {$limit ne ""} {
        lappend plots "$limit with lines dt 2 lc rgb \"#808080\" title \"limit $limit\""
    }
    foreach {corner path} $files {
        lappend plots "\"$path\" using 1:2 with linespoints pt 7 ps 0.6 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
    }
    append script "plot [join $plots {, }]\n"
}
append script "unset multiplot\n"
set handle [open [file join $work margin_wire.gp] w]
puts $handle $script
close $handle

# draw it
if {[catch {exec gnuplot [file join $work margin_wire.gp] 2>@ stderr} message]} {
    margin_scan::fail "gnuplot failed: $message"
}
puts "margin_scan_wire: wrote $png with $count panels"
