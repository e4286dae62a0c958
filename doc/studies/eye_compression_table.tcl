# Held-level tables

package require Tcl 8.6
package require math::linearalgebra

# name the stages and symbol levels
set stages {buffer tracked held after}
set symbol_levels {-1.0 -0.3733 0.3733 1.0}

# report an error and stop
proc fail {message} {
    puts stderr "eye_compression_table: $message"
    exit 1
}

# read one decimal number
proc number {word path} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        fail "not a number in $path: \"$word\""
    }

    # Scan rather than expr, so that a whole number with a leading zero is not read as octal.
    return [expr {double([scan $word %g])}]
}

# read the samples record
proc read_samples {folder} {
    set path [file join $folder samples.txt]
    if {![file isfile $path] || ![file readable $path]} {
        fail "no samples record $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 10} {
            fail "line $line_number of $path has [llength $words] fields, not 10"
        }
        lappend rows [lmap word $words {number $word "$path, line $line_number"}]
    }
    if {[llength $rows] == 0} {
        fail "no samples in $path"
    }
    return $rows
}

# read the stimulus record
proc read_stimulus {folder} {
    set path [file join $folder stimulus.txt]
    if {![file isfile $path] || ![file readable $path]} {
        fail "no stimulus record $path"
    }
    set handle [open $path r]
    set words [regexp -all -inline {\S+} [read $handle]]
    close $handle

    if {[llength $words] == 0} {
        fail "empty stimulus record $path"
    }
    set kind [lindex $words 0]
    if {$kind ni {levels stream}} {
        fail "stimulus record $path is of kind \"$kind\", not levels or stream"
    }
    set numbers [lmap word [lrange $words 1 end] {number $word $path}]
    if {[llength $numbers] < 3} {
        fail "stimulus record $path has [llength $numbers] numbers, needs a start, a step and a level"
    }
    return [list $kind $numbers]
}

# Sum in numpy's pairwise order, eight running sums in blocks of up to 128. A mean that falls
# on a printed half digit then rounds as in the tables the notes already quote.
proc pairwise_sum {values} {
    set count [llength $values]
    if {$count < 8} {
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        return $sum
    }
    if {$count > 128} {
        set half [expr {$count / 2}]
        set half [expr {$half - $half % 8}]
        return [expr {[pairwise_sum [lrange $values 0 $half-1]] + [pairwise_sum [lrange $values $half end]]}]
    }

    # add eight interleaved sums, then the rest in turn
    set whole [expr {$count - $count % 8}]
    set partial [lrange $values 0 7]
    for {set i 8} {$i < $whole} {incr i 8} {
        for {set j 0} {$j < 8} {incr j} {
            lset partial $j [expr {[lindex $partial $j] + [lindex $values [expr {$i + $j}]]}]
        }
    }
    lassign $partial r0 r1 r2 r3 r4 r5 r6 r7
    set sum [expr {(($r0 + $r1) + ($r2 + $r3)) + (($r4 + $r5) + ($r6 + $r7))}]
    foreach value [lrange $values $whole end] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

proc mean {values} {
    return [expr {[pairwise_sum $values] / [llength $values]}]
}

proc minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

# round to the nearest slot, ties to even
proc round_even {x} {
    set nearest [expr {round($x)}]
    if {abs($x - floor($x)) == 0.5 && $nearest % 2 != 0} {
        set nearest [expr {$nearest - ($x > 0 ? 1 : -1)}]
    }
    return $nearest
}

# look up a slot's symbol, held at the stream's ends
proc symbol_at {stream slot} {
    set last [expr {[llength $stream] - 1}]
    return [lindex $stream [expr {max(0, min($last, $slot))}]]
}

# correlate two series
proc correlation {xs ys} {
    set x_mean [mean $xs]
    set y_mean [mean $ys]
    set sxx 0.0
    set syy 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $x_mean}]
        set dy [expr {$y - $y_mean}]
        set sxx [expr {$sxx + $dx * $dx}]
        set syy [expr {$syy + $dy * $dy}]
        set sxy [expr {$sxy + $dx * $dy}]
    }
    if {$sxx == 0.0 || $syy == 0.0} {
        return {}
    }
    return [expr {$sxy / sqrt($sxx) / sqrt($syy)}]
}

# print mean levels per pad level
proc level_table {name rows numbers} {
    global stages
    set levels [lassign $numbers start dwell]
    if {$dwell <= 0.0} {
        fail "$name: dwell $dwell is not positive"
    }

    # group the settled samples by level
    foreach row $rows {
        set time [expr {[lindex $row 1] * 1e-9}]
        set index [expr {int(floor(($time - $start) / $dwell))}]
        if {$time - $start - $index * $dwell > 0.4 * $dwell} {
            lappend settled($index) $row
        }
    }

    puts "$name: mean over the settled samples of all slices, mV"
    puts "pad level | [join $stages { | }] | slice 0 held | slice 0 after"
    set index 0
    foreach level $levels {
        if {![info exists settled($index)]} {
            incr index
            continue
        }
        set chosen $settled($index)
        set whole [lsearch -all -inline -exact -real -index 0 $chosen 0]
        set cells {}
        foreach column {2 4 6 8} {
            lappend cells [format %8.2f [mean [lsearch -all -inline -index $column -subindices $chosen *]]]
        }
        foreach column {6 8} {
            if {[llength $whole] > 0} {
                lappend cells [format %8.2f [mean [lsearch -all -inline -index $column -subindices $whole *]]]
            } else {
                lappend cells {}
            }
        }
        puts "[format %7.1f [expr {$level * 1e3}]] | [join $cells { | }]"
        incr index
    }
}

# print eyes and fit per stage
proc pattern_table {name rows numbers} {
    global stages symbol_levels
    set stream [lassign $numbers stream_start ui]
    if {$ui <= 0.0} {
        fail "$name: unit interval $ui is not positive"
    }
    foreach symbol $stream {
        if {$symbol != floor($symbol) || $symbol < 0 || $symbol > 3} {
            fail "$name: stream symbol $symbol is not 0, 1, 2 or 3"
        }
    }
    set stream [lmap symbol $stream {expr {int($symbol)}}]

    # collect slots and stage values
    set slots {}
    set slices {}
    foreach row $rows {
        lappend slots [round_even [expr {([lindex $row 1] * 1e-9 - $stream_start) / $ui}]]
        lappend slices [lindex $row 0]
    }
    foreach stage $stages column {2 4 6 8} {
        set values($stage) [lsearch -all -inline -index $column -subindices $rows *]
    }

    # The latency is the whole-UI delay that best lines the held values up with the symbols.
    set lag {}
    set best {}
    for {set trial 0} {$trial < 6} {incr trial} {
        set symbols [lmap slot $slots {symbol_at $stream [expr {$slot - $trial}]}]
        set score [correlation $symbols $values(held)]
        if {$score ne {} && ($best eq {} || $score > $best)} {
            set lag $trial
            set best $score
        }
    }
    if {$lag eq {}} {
        fail "$name: no latency lines the held values up with the symbols"
    }
    set symbols [lmap slot $slots {symbol_at $stream [expr {$slot - $lag}]}]

    puts "$name: [llength $rows] samples, latency $lag UI"
    puts "stage | mean level 0..3 (mV) | outer/inner | eyes (mV) | smallest eye, slice 0 alone (mV)"
    foreach stage $stages {

        # split the values by symbol, all slices and slice 0
        for {set level 0} {$level < 4} {incr level} {
            set all($level) {}
            set alone($level) {}
        }
        foreach value $values($stage) symbol $symbols slice $slices {
            lappend all($symbol) $value
            if {$slice == 0} {
                lappend alone($symbol) $value
            }
        }
        for {set level 0} {$level < 4} {incr level} {
            if {[llength $alone($level)] == 0} {
                fail "$name: no slice 0 sample of symbol $level"
            }
        }

        # compare the levels and eyes
        set means [lmap level {0 1 2 3} {mean $all($level)}]
        if {[lindex $means 2] == [lindex $means 1]} {
            fail "$name: the inner levels of $stage are equal"
        }
        set ratio [expr {([lindex $means 3] - [lindex $means 0]) / ([lindex $means 2] - [lindex $means 1])}]
        set eyes [lmap level {0 1 2} {
            expr {[minimum $all([expr {$level + 1}])] - [maximum $all($level)]}
        }]
        set alone_eyes [lmap level {0 1 2} {
            expr {[minimum $alone([expr {$level + 1}])] - [maximum $alone($level)]}
        }]
        puts "$stage | [join [lmap m $means {format %7.2f $m}] { }] | [format %5.3f $ratio] |\
            [join [lmap e $eyes {format %6.2f $e}] { }] | [format %6.2f [minimum $alone_eyes]]"
    }

    # fit one pre-cursor and six post-cursors on the symbol levels
    set matrix {}
    foreach slot $slots {
        set basis {}
        for {set tap -1} {$tap <= 6} {incr tap} {
            lappend basis [lindex $symbol_levels [symbol_at $stream [expr {$slot - $lag - $tap}]]]
        }
        lappend matrix [lappend basis 1.0]
    }
    set transposed [math::linearalgebra::transpose $matrix]
    set normal [math::linearalgebra::matmul $transposed $matrix]

    puts "stage | cursor (mV) | sum |h/h0| | residual rms, largest (mV) | residual against the cursor's sign (mV)"
    foreach stage $stages {

        # solve the normal equations
        set right [math::linearalgebra::matmul $transposed $values($stage)]
        if {[catch {math::linearalgebra::solveGauss $normal $right} weights]} {
            fail "$name: the symbol basis of the fit is singular"
        }
        set fitted [math::linearalgebra::matmul $matrix $weights]
        set residual [lmap value $values($stage) fit $fitted {expr {$value - $fit}}]

        # sum the cursors relative to the main one
        set cursor [lindex $weights 1]
        set total 0.0
        foreach weight [lrange $weights 0 end-1] {
            set total [expr {$total + abs($weight)}]
        }
        set isi [expr {$total / abs($cursor) - 1.0}]

        # measure the residual, overall and at the outer symbols
        set squares [lmap r $residual {expr {$r * $r}}]
        set magnitudes [lmap r $residual {expr {abs($r)}}]
        set bends {}
        foreach r $residual symbol $symbols {
            set level [lindex $symbol_levels $symbol]
            if {abs($level) > 0.5} {
                lappend bends [expr {$level > 0 ? $r : -$r}]
            }
        }
        puts "$stage | [format %7.2f $cursor] | [format %5.3f $isi] |\
            [format %5.2f [expr {sqrt([mean $squares])}]] [format %5.2f [maximum $magnitudes]] |\
            outer [format %6.2f [mean $bends]]"
    }
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh doc/studies/eye_compression_table.tcl build/eye_compression/RUN ..."
    exit 2
}

# print the tables of each run
foreach folder $argv {
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    set name [file tail $folder]
    puts stderr "eye_compression_table: reading $folder"
    set rows [read_samples $folder]
    lassign [read_stimulus $folder] kind numbers
    if {$kind eq "levels"} {
        level_table $name $rows $numbers
    } else {
        pattern_table $name $rows $numbers
    }
    puts ""
}
