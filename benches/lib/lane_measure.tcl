# Lane measurements

namespace eval lane {
    # Gray map from symbol to bit pair, MSB first
    variable gray_bits {0 {0 0} 1 {0 1} 2 {1 1} 3 {1 0}}
}

# read a wrdata table written with wr_singlescale and wr_vecnames
proc lane::read_table {path required} {
    if {![file exists $path]} {
        error "lane: no waveform table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "lane: waveform table $path has no data"
    }

    # map column names
    set names [string tolower [lindex $lines 0]]
    set index [dict create]
    set column 0
    foreach name $names {
        dict set index $name $column
        incr column
    }
    foreach name [concat time $required] {
        if {![dict exists $index [string tolower $name]]} {
            error "lane: column $name missing from $path"
        }
    }

    # parse rows, refusing anything short or not numeric
    set rows {}
    set width [llength $names]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "lane: row $row_number of $path has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "lane: row $row_number of $path holds '$field'"
            }
        }
        lappend rows $fields
    }
    return [dict create index $index rows $rows]
}

# linear interpolation of one column at time t
proc lane::value_at {table name t} {
    set column [dict get [dict get $table index] [string tolower $name]]
    set rows [dict get $table rows]
    set last [expr {[llength $rows] - 1}]
    set t_first [lindex $rows 0 0]
    set t_last [lindex $rows $last 0]
    if {$t < $t_first || $t > $t_last} {
        error "lane: time $t outside the run ($t_first to $t_last)"
    }

    # bisect for the bracketing rows
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# rising crossings of a column through a level
proc lane::rising_edges {table name level} {
    set column [dict get [dict get $table index] [string tolower $name]]
    set edges {}
    set previous {}
    foreach row [dict get $table rows] {
        set t [lindex $row 0]
        set v [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous tp vp
            if {$vp < $level && $v >= $level} {
                lappend edges [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
            }
        }
        set previous [list $t $v]
    }
    return $edges
}

# thermometer code: number of comparators above threshold
proc lane::thermometer_code {voltages threshold} {
    if {[llength $voltages] != 15} {
        error "lane: a code needs 15 comparator outputs, got [llength $voltages]"
    }
    set code 0
    foreach v $voltages {
        if {$v > $threshold} {
            incr code
        }
    }
    return $code
}

# symbol from a code, with slicers at codes 4, 8 and 12
proc lane::decide {code} {
    if {$code < 0 || $code > 15} {
        error "lane: code $code out of range"
    }
    return [expr {($code >= 4) + ($code >= 8) + ($code >= 12)}]
}

# bit errors between two symbol lists of equal length
proc lane::bit_errors {sent decided} {
    variable gray_bits
    if {[llength $sent] != [llength $decided]} {
        error "lane: [llength $sent] sent symbols against [llength $decided] decided"
    }
    set errors 0
    foreach a $sent b $decided {
        foreach x [dict get $gray_bits $a] y [dict get $gray_bits $b] {
            if {$x != $y} {
                incr errors
            }
        }
    }
    return $errors
}

# latency in symbols that makes the decisions best match the stream;
# decided is a list of {instant symbol}, instant counted in UI on the stream's grid
proc lane::align {stream decided max_lag} {
    set best_lag -1
    set best_errors -1
    for {set lag 0} {$lag <= $max_lag} {incr lag} {
        set sent {}
        set got {}
        foreach pair $decided {
            lassign $pair instant symbol
            set source [expr {$instant - $lag}]
            if {$source < 0 || $source >= [llength $stream]} {
                continue
            }
            lappend sent [lindex $stream $source]
            lappend got $symbol
        }
        if {[llength $got] != [llength $decided]} {
            continue
        }
        set errors [bit_errors $sent $got]
        if {$best_errors < 0 || $errors < $best_errors} {
            set best_errors $errors
            set best_lag $lag
        }
    }
    if {$best_lag < 0} {
        error "lane: no latency up to $max_lag symbols covers every decision"
    }
    return [list $best_lag $best_errors]
}

# vertical openings of the three eyes from {symbol value} samples
proc lane::eye_openings {samples} {
    foreach level {0 1 2 3} {
        set low($level) {}
        set high($level) {}
    }
    foreach pair $samples {
        lassign $pair symbol value
        if {![info exists low($symbol)]} {
            error "lane: sample of symbol '$symbol'"
        }
        if {$low($symbol) eq {} || $value < $low($symbol)} {
            set low($symbol) $value
        }
        if {$high($symbol) eq {} || $value > $high($symbol)} {
            set high($symbol) $value
        }
    }
    set openings {}
    foreach level {0 1 2} {
        set upper [expr {$level + 1}]
        if {$high($level) eq {} || $low($upper) eq {}} {
            error "lane: no sample of level $level or $upper"
        }
        lappend openings [expr {$low($upper) - $high($level)}]
    }
    return $openings
}

# smallest of a list, by value
proc lane::smallest {values} {
    if {[llength $values] == 0} {
        error "lane: nothing to take the smallest of"
    }
    return [tcl::mathfunc::min {*}$values]
}

# peak-to-peak of a column between two times
proc lane::peak_to_peak {table name t_start t_stop} {
    set column [dict get [dict get $table index] [string tolower $name]]
    set low {}
    set high {}
    foreach row [dict get $table rows] {
        set t [lindex $row 0]
        if {$t < $t_start || $t > $t_stop} {
            continue
        }
        set v [lindex $row $column]
        if {$low eq {} || $v < $low} {
            set low $v
        }
        if {$high eq {} || $v > $high} {
            set high $v
        }
    }
    if {$low eq {}} {
        error "lane: no sample of $name between $t_start and $t_stop"
    }
    return [expr {$high - $low}]
}

# one ngspice log: the analysis must have ended and nothing failed
proc lane::check_log {path} {
    if {![file exists $path]} {
        error "lane: no ngspice log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach pattern {{[Ee]rror} {[Aa]borted} {[Tt]imestep too small} {simulation\(s\) aborted}} {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            error "lane: ngspice failed in $path: $line"
        }
    }
    if {![regexp {lane-run-complete} $text]} {
        error "lane: ngspice did not finish the analysis in $path"
    }
    return $text
}

# a measured value printed by ngspice as 'name = number'
proc lane::logged_value {text name} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)" $text -> value]} {
        error "lane: ngspice log has no value for $name"
    }
    return $value
}

# threshold of each comparator from {held_value outputs} points:
# midway between its highest low sample and its lowest high sample
proc lane::thresholds {points count} {
    set thresholds {}
    for {set k 0} {$k < $count} {incr k} {
        set highest_low {}
        set lowest_high {}
        foreach point $points {
            lassign $point value outputs
            if {[llength $outputs] != $count} {
                error "lane: a point has [llength $outputs] outputs, not $count"
            }
            if {[lindex $outputs $k]} {
                if {$lowest_high eq {} || $value < $lowest_high} {
                    set lowest_high $value
                }
            } elseif {$highest_low eq {} || $value > $highest_low} {
                set highest_low $value
            }
        }
        if {$highest_low eq {} || $lowest_high eq {}} {
            error "lane: comparator [expr {$k + 1}] never changed"
        }
        lappend thresholds [expr {($highest_low + $lowest_high) / 2.0}]
    }
    return $thresholds
}

# least-squares line through y against x: slope, intercept and largest residual
proc lane::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "lane: a line needs two or more equal-length lists"
    }
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set slope [expr {($n * $sum_xy - $sum_x * $sum_y) / ($n * $sum_xx - $sum_x * $sum_x)}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $n}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $intercept - $slope * $x))}]
    }
    return [list $slope $intercept $worst]
}
