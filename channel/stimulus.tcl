# TIA and clock stimulus

namespace eval stimulus {
    namespace export prbs7 gray_symbols gray_bits pam4_levels pwl_pair clock_source

    variable rlm 0.94
    variable load_swing 0.4
}

# Generate PRBS7 bits, x^7 + x^6 + 1
proc stimulus::prbs7 {seed count} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
        error "prbs7: seed must be 1 to 127, got $seed"
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "prbs7: count must be a whole number, got $count"
    }
    set state $seed
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Map bit pairs to PAM4 symbols, MSB first
proc stimulus::gray_symbols {bits} {
    if {[llength $bits] % 2 != 0} {
        error "gray_symbols: odd number of bits ([llength $bits])"
    }
    set symbols {}
    foreach {msb lsb} $bits {
        if {$msb ni {0 1} || $lsb ni {0 1}} {
            error "gray_symbols: bits must be 0 or 1, got $msb $lsb"
        }
        lappend symbols [dict get {00 0 01 1 11 2 10 3} $msb$lsb]
    }
    return $symbols
}

# Map PAM4 symbols back to bit pairs
proc stimulus::gray_bits {symbols} {
    set bits {}
    foreach symbol $symbols {
        if {$symbol ni {0 1 2 3}} {
            error "gray_bits: symbol must be 0 to 3, got $symbol"
        }
        lappend bits {*}[lindex {{0 0} {0 1} {1 1} {1 0}} $symbol]
    }
    return $bits
}

# Give the open-circuit differential levels of symbols 0 to 3
# RLM here is the smallest eye over the mean eye. With levels -1, -a, +a, +1 and the outer
# eyes the smaller, RLM = (1 - a) / (2 / 3) = 1.5 * (1 - a), so a = 1 - RLM / 1.5 = 0.3733.
# The IEEE 802.3 form, 2 - 3a, would read 0.88 for the same levels.
# The 2 x 50 ohm source halves the swing into 100 ohm, so the open-circuit outer level is
# twice the 200 mV wanted at the load.
proc stimulus::pam4_levels {} {
    variable rlm
    variable load_swing
    set inner [expr {1.0 - $rlm / 1.5}]
    set load_outer [expr {$load_swing / 2.0}]
    set outer [expr {2.0 * $load_outer}]
    return [list [expr {-$outer}] [expr {-$inner * $outer}] [expr {$inner * $outer}] $outer]
}

# Build the p and n PWL strings for a symbol stream
# The stream starts from zero differential at t0, so the operating point leaves the
# channel's DC blocks at the pattern mean.
proc stimulus::pwl_pair {symbols ui edge t0 vcm {levels ""}} {
    if {$levels eq ""} {
        set levels [pam4_levels]
    }
    foreach {name value} [list ui $ui edge $edge t0 $t0 vcm $vcm] {
        if {![string is double -strict $value]} {
            error "pwl_pair: $name must be a number, got $value"
        }
    }
    if {$ui <= 0 || $edge <= 0 || $t0 < 0} {
        error "pwl_pair: ui and edge must be positive and t0 not negative"
    }

    # Stretch the 20-80 % edge to the full linear ramp
    set ramp [expr {$edge / 0.6}]
    if {$ramp >= $ui || $ramp > $t0} {
        error "pwl_pair: a ramp of [expr {$ramp * 1e12}] ps must fit in the unit interval and before t0"
    }

    set level 0.0
    set points [list 0 $level]
    set time $t0
    foreach symbol $symbols {
        if {$symbol ni {0 1 2 3}} {
            error "pwl_pair: symbol must be 0 to 3, got $symbol"
        }
        set next [lindex $levels $symbol]
        if {$next != $level} {
            lappend points [expr {$time - $ramp / 2.0}] $level [expr {$time + $ramp / 2.0}] $next
            set level $next
        }
        set time [expr {$time + $ui}]
    }

    # Write both sides about the common mode
    set positive {}
    set negative {}
    foreach {t v} $points {
        set stamp [format %.4fp [expr {$t * 1e12}]]
        lappend positive $stamp [format %.6f [expr {$vcm + $v / 2.0}]]
        lappend negative $stamp [format %.6f [expr {$vcm - $v / 2.0}]]
    }
    return [list "pwl($positive)" "pwl($negative)"]
}

# Give a clock source with its 50 ohm as SPICE lines
proc stimulus::clock_source {name node delay {period 500e-12} {edge 15e-12} {high "{vdd}"}} {
    foreach {label value} [list delay $delay period $period edge $edge] {
        if {![string is double -strict $value] || $value < 0} {
            error "clock_source: $label must be a number of seconds, got $value"
        }
    }
    if {$edge <= 0 || 2 * $edge >= $period} {
        error "clock_source: edge $edge does not fit a period of $period"
    }

    # Hold 50 % duty at the half-swing points
    set width [expr {$period / 2.0 - $edge}]
    set source [format "v%s %s_source 0 pulse(0 %s %.4fp %.4fp %.4fp %.4fp %.4fp)" \
        $name $name $high [expr {$delay * 1e12}] [expr {$edge * 1e12}] [expr {$edge * 1e12}] \
        [expr {$width * 1e12}] [expr {$period * 1e12}]]
    return [list $source "r$name ${name}_source $node 50"]
}
