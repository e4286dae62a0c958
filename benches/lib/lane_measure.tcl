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

# PAM4 level of a symbol, the outer levels at -1 and +1
proc lane::symbol_level {symbol} {
    if {$symbol ni {0 1 2 3}} {
        error "lane: symbol '$symbol' is not a PAM4 symbol"
    }
    return [expr {(2 * $symbol - 3) / 3.0}]
}

# Solve a square system by Gaussian elimination with partial pivoting
proc lane::solve {matrix vector} {
    set n [llength $vector]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set scale 0.0
        foreach value [lindex $matrix $column] {
            set scale [expr {max($scale, abs($value))}]
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * max($scale, 1e-300)} {
            error "lane: the fit is singular, the symbols do not tell the taps apart"
        }

        # swap the pivot row up
        set row_a [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $row_a
        set value_a [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $value_a

        # eliminate below
        set diagonal [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            for {set k $column} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    # substitute back
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# ISI taps of held values by least squares against the sent symbols' levels.
# samples holds {index value} pairs, the value held for stream symbol index. Tap k weighs the
# level of symbol index - k, for k from first to last (a pre-cursor at -1), and a constant
# is fitted beside them. Returns a dict of taps, constant and the rms residual.
proc lane::isi_fit {stream samples first last} {
    if {![string is integer -strict $first] || ![string is integer -strict $last] || $last < $first} {
        error "lane: taps from $first to $last"
    }
    set unknowns [expr {$last - $first + 2}]
    if {[llength $samples] < 3 * $unknowns} {
        error "lane: [llength $samples] samples are too few for $unknowns coefficients"
    }

    # normal equations
    set matrix [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set vector [lrepeat $unknowns 0.0]
    set rows {}
    foreach pair $samples {
        if {![string is list $pair] || [llength $pair] != 2} {
            error "lane: garbled sample '$pair'"
        }
        lassign $pair index value
        if {![string is integer -strict $index] || ![string is double -strict $value]} {
            error "lane: garbled sample '$pair'"
        }
        set regressors {}
        for {set k $first} {$k <= $last} {incr k} {
            set source [expr {$index - $k}]
            if {$source < 0 || $source >= [llength $stream]} {
                error "lane: symbol $source for the tap at $k UI of sample $index is outside the stream"
            }
            lappend regressors [symbol_level [lindex $stream $source]]
        }
        lappend regressors 1.0
        lappend rows [list $regressors $value]
        for {set i 0} {$i < $unknowns} {incr i} {
            set a [lindex $regressors $i]
            lset vector $i [expr {[lindex $vector $i] + $a * $value}]
            for {set j 0} {$j < $unknowns} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $a * [lindex $regressors $j]}]
            }
        }
    }
    set coefficients [solve $matrix $vector]

    # rms residual
    set sum 0.0
    foreach row $rows {
        lassign $row regressors value
        set fitted 0.0
        foreach a $regressors c $coefficients {
            set fitted [expr {$fitted + $a * $c}]
        }
        set sum [expr {$sum + ($value - $fitted) ** 2}]
    }
    set taps [dict create]
    for {set k $first} {$k <= $last} {incr k} {
        dict set taps $k [lindex $coefficients [expr {$k - $first}]]
    }
    return [dict create taps $taps constant [lindex $coefficients end] \
        residual [expr {sqrt($sum / [llength $rows])}]]
}

# The model's eye and margin against the lane's, in per cent of the lane's
proc lane::model_errors {figures eye_lane_mv} {
    foreach name {eye_model_mv margin_model_mv margin_lane_mv} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "lane: no $name for the model comparison"
        }
    }
    if {![string is double -strict $eye_lane_mv]} {
        error "lane: the lane's eye '$eye_lane_mv' is not a number"
    }
    set result [dict create]
    foreach {name model lane} [list eye_error_pct [dict get $figures eye_model_mv] $eye_lane_mv \
            margin_error_pct [dict get $figures margin_model_mv] [dict get $figures margin_lane_mv]] {
        if {$lane == 0} {
            error "lane: the lane's figure for $name is zero"
        }
        dict set result $name [expr {abs($model / $lane - 1.0) * 100.0}]
    }
    return $result
}

# The rail ripple must lie in the stated band, volts peak to peak
proc lane::check_ripple {ripple low high} {
    if {![string is double -strict $ripple]} {
        error "lane: ripple '$ripple' is not a number"
    }
    if {$ripple < $low || $ripple > $high} {
        error [format "lane: ripple of %.2f mVpp is outside %.0f to %.0f mVpp" \
            [expr {$ripple * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}]]
    }
    return $ripple
}
