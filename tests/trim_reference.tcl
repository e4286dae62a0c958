# Expected trim lines

# Known trim line patterns, in the sub-ADC's port order, 1 for vdd, written from the
# ladder's line table to check the RTL decoder against
proc expected_trim_lines {offset gain} {
    if {![string is integer -strict $offset] || $offset < -32 || $offset > 31} {
        error "offset code $offset is outside -32..31"
    }
    if {![string is integer -strict $gain] || $gain < 0 || $gain > 127} {
        error "gain code $gain is outside 0..127"
    }
    set lines {}

    # gain: 15 unary lines of 8 steps and 3 binary lines, active low
    set units [expr {$gain >> 3}]
    for {set j 1} {$j <= 15} {incr j} {
        lappend lines [expr {$j > $units}]
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines [expr {!(($gain >> $bit) & 1)}]
    }

    # offset: two's complement to offset binary, 7 unary and 3 binary lines with complements
    set code [expr {$offset + 32}]
    set units [expr {$code >> 3}]
    for {set j 1} {$j <= 7} {incr j} {
        lappend lines [expr {$j <= $units}]
    }
    for {set j 1} {$j <= 7} {incr j} {
        lappend lines [expr {$j > $units}]
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines [expr {($code >> $bit) & 1}]
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines [expr {!(($code >> $bit) & 1)}]
    }
    return $lines
}

