# Sub-ADC SNDR measurement

namespace eval sndr {
    variable pi [expr {acos(-1.0)}]

    # sample times may sit this far off the coherent grid
    variable time_tolerance 1e-12
}

proc sndr::gcd {a b} {
    while {$b != 0} {
        set remainder [expr {$a % $b}]
        set a $b
        set b $remainder
    }
    return $a
}

# cycles of the sine in a record, refusing a non-coherent choice
proc sndr::coherent_cycles {frequency fs count} {
    foreach {name value} [list frequency $frequency "sampling rate" $fs] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sndr: $name '$value' is not a positive number"
        }
    }
    if {![string is integer -strict $count] || $count < 8} {
        error "sndr: a record needs 8 or more samples, not '$count'"
    }
    set exact [expr {$frequency * $count / $fs}]
    set cycles [expr {int(round($exact))}]
    if {abs($exact - $cycles) > 1e-6 * $count} {
        error "sndr: [format %.6g $frequency] Hz is not coherent with $count samples at [format %.6g $fs] S/s ($exact cycles)"
    }
    if {$cycles % 2 == 0 || [gcd $cycles $count] != 1} {
        error "sndr: $cycles cycles in $count samples repeat sample phases; the count of cycles must be odd and coprime with the record"
    }
    return $cycles
}

# frequency nearest a target with an odd count of cycles coprime with the record
proc sndr::nearest_coherent {target fs count} {
    set best {}
    set upper [expr {int(ceil($target * $count / $fs)) + 2}]
    for {set cycles 1} {$cycles <= $upper} {incr cycles 2} {
        if {[gcd $cycles $count] != 1} {
            continue
        }
        set frequency [expr {$fs * $cycles / double($count)}]
        if {$best eq {} || abs($frequency - $target) < abs([lindex $best 1] - $target)} {
            set best [list $cycles $frequency]
        }
    }
    return $best
}

# bubble-corrected code from 15 comparator bits, as the capture logic decodes it
proc sndr::capture_code {bits} {
    if {[llength $bits] != 15} {
        error "sndr: a code needs 15 comparator bits, got [llength $bits]"
    }
    set padded [concat 1 $bits 0]
    set code 0
    for {set j 1} {$j <= 15} {incr j} {
        set votes 0
        foreach neighbour [lrange $padded [expr {$j - 1}] [expr {$j + 1}]] {
            if {$neighbour ni {0 1}} {
                error "sndr: comparator bit '$neighbour' is not 0 or 1"
            }
            incr votes $neighbour
        }
        if {$votes >= 2} {
            incr code
        }
    }
    return $code
}

# Check a record of {time code} pairs against the coherent grid and return x = 2 code - 15
# in time order. Every sample of the grid must be there exactly once.
proc sndr::record_values {record fs count} {
    variable time_tolerance
    if {[llength $record] != $count} {
        error "sndr: record holds [llength $record] samples, not $count"
    }
    set sorted {}
    foreach pair $record {
        if {[llength $pair] != 2} {
            error "sndr: sample '$pair' is not a time and a code"
        }
        lassign $pair t code
        if {![string is double -strict $t]} {
            error "sndr: sample time '$t' is not a number"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "sndr: code '$code' is not a 4-bit code"
        }
        lappend sorted [list $t $code]
    }
    set sorted [lsort -real -index 0 $sorted]
    set first [lindex $sorted 0 0]
    set values {}
    set n 0
    foreach pair $sorted {
        lassign $pair t code
        set expected [expr {$first + $n / double($fs)}]
        if {abs($t - $expected) > $time_tolerance} {
            error "sndr: sample $n at [format %.4e $t] s is off the grid (expected [format %.4e $expected] s), so a sample is missing or repeated"
        }
        lappend values [expr {2 * $code - 15}]
        incr n
    }
    return $values
}

# Fit the sine at the known bin by projection, exact for a coherent record. Return the
# signal amplitude, DC and SNDR. Every other part of the record counts as noise and distortion.
proc sndr::fit {values cycles} {
    variable pi
    set count [llength $values]
    if {$count < 8} {
        error "sndr: a record needs 8 or more samples, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sndr: value '$value' is not a number"
        }
    }

    # project onto DC, cosine and sine
    set dc 0.0
    set in_phase 0.0
    set quadrature 0.0
    set n 0
    foreach value $values {
        set angle [expr {2.0 * $pi * $cycles * $n / $count}]
        set dc [expr {$dc + $value}]
        set in_phase [expr {$in_phase + $value * cos($angle)}]
        set quadrature [expr {$quadrature + $value * sin($angle)}]
        incr n
    }
    set dc [expr {$dc / $count}]
    set in_phase [expr {2.0 * $in_phase / $count}]
    set quadrature [expr {2.0 * $quadrature / $count}]
    set amplitude [expr {hypot($in_phase, $quadrature)}]

    # residual power after the fit
    set residual 0.0
    set n 0
    foreach value $values {
        set angle [expr {2.0 * $pi * $cycles * $n / $count}]
        set error [expr {$value - $dc - $in_phase * cos($angle) - $quadrature * sin($angle)}]
        set residual [expr {$residual + $error * $error}]
        incr n
    }
    set residual [expr {$residual / $count}]
    set signal [expr {$amplitude * $amplitude / 2.0}]
    if {$amplitude <= 1e-9 * (abs($dc) + 1.0)} {
        error "sndr: no signal at bin $cycles"
    }
    if {$residual <= 0.0} {
        error "sndr: no noise or distortion left, so the SNDR is unbounded"
    }
    return [dict create amplitude $amplitude dc $dc sndr_db [expr {10.0 * log10($signal / $residual)}]]
}

# SNDR of one sub-ADC's record of {time code} pairs
proc sndr::measure {record frequency fs count} {
    set cycles [coherent_cycles $frequency $fs $count]
    return [fit [record_values $record $fs $count] $cycles]
}

# worst of {label sndr_db} results
proc sndr::worst {results} {
    if {[llength $results] == 0} {
        error "sndr: no result to take the worst of"
    }
    set worst {}
    foreach pair $results {
        lassign $pair label value
        if {![string is double -strict $value]} {
            error "sndr: result of $label is '$value'"
        }
        if {$worst eq {} || $value < [lindex $worst 1]} {
            set worst [list $label $value]
        }
    }
    return $worst
}
