# Sub-ADC measurements

namespace eval sub_adc {}

# first row at or after time t
proc sub_adc::row_at {rows t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {[lindex $rows $high 0] < $t} {
        return [llength $rows]
    }
    while {$high > $low} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Crossings of a column through a level, rising or falling
proc sub_adc::crossings {table name level direction} {
    set columns [dict get $table index]
    if {![dict exists $columns [string tolower $name]]} {
        error "sub_adc: no column $name"
    }
    if {$direction ni {rising falling}} {
        error "sub_adc: direction '$direction' is neither rising nor falling"
    }
    set column [dict get $columns [string tolower $name]]
    set sign [expr {$direction eq "rising" ? 1.0 : -1.0}]
    set edges {}
    set previous {}
    foreach row [dict get $table rows] {
        set t [lindex $row 0]
        set v [expr {$sign * [lindex $row $column]}]
        if {$previous ne {}} {
            lassign $previous tp vp
            if {$vp < $sign * $level && $v >= $sign * $level} {
                lappend edges [expr {$tp + ($sign * $level - $vp) * ($t - $tp) / ($v - $vp)}]
            }
        }
        set previous [list $t $v]
    }
    return $edges
}

# Time at which a latch with outputs positive and negative, both low in reset, has decided:
# the first time after start that either output reaches level, before stop
proc sub_adc::latch_time {table positive negative level start stop} {
    set columns [dict get $table index]
    foreach name [list $positive $negative] {
        if {![dict exists $columns [string tolower $name]]} {
            error "sub_adc: no column $name"
        }
    }
    set p [dict get $columns [string tolower $positive]]
    set n [dict get $columns [string tolower $negative]]
    set rows [dict get $table rows]
    set first [row_at $rows $start]
    if {$first == 0} {
        error "sub_adc: latch search starts at $start, before the run"
    }

    # check that both outputs start below the level
    set row [lindex $rows [expr {$first - 1}]]
    set tp [lindex $row 0]
    set vp [expr {max([lindex $row $p], [lindex $row $n])}]
    if {$vp >= $level} {
        error "sub_adc: $positive or $negative is already high at $start"
    }
    for {set i $first} {$i < [llength $rows]} {incr i} {
        set row [lindex $rows $i]
        set t [lindex $row 0]
        if {$t > $stop} {
            break
        }
        set v [expr {max([lindex $row $p], [lindex $row $n])}]
        if {$v >= $level} {
            return [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    error "sub_adc: neither $positive nor $negative reaches $level between $start and $stop"
}

# Move of the held pair from before to after: {diff common} in volts, signed
proc sub_adc::kick {table before after {positive v(xadc.holdp)} {negative v(xadc.holdn)}} {
    if {$after <= $before} {
        error "sub_adc: kick window ends at $after, not after its start $before"
    }
    set columns [dict get $table index]
    foreach name [list $positive $negative] {
        if {![dict exists $columns [string tolower $name]]} {
            error "sub_adc: no column $name"
        }
    }
    set p0 [lane::value_at $table $positive $before]
    set n0 [lane::value_at $table $negative $before]
    set p1 [lane::value_at $table $positive $after]
    set n1 [lane::value_at $table $negative $after]
    return [list [expr {($p1 - $n1) - ($p0 - $n0)}] [expr {(($p1 + $n1) - ($p0 + $n0)) / 2.0}]]
}

# Largest size of each figure over a list of {diff common} kicks
proc sub_adc::worst {kicks} {
    if {[llength $kicks] == 0} {
        error "sub_adc: no kick to judge"
    }
    set diff 0.0
    set common 0.0
    foreach pair $kicks {
        if {[llength $pair] != 2} {
            error "sub_adc: kick '$pair' is not a pair"
        }
        lassign $pair d c
        if {![string is double -strict $d] || ![string is double -strict $c]} {
            error "sub_adc: kick '$pair' is not numeric"
        }
        set diff [expr {max($diff, abs($d))}]
        set common [expr {max($common, abs($c))}]
    }
    return [list $diff $common]
}
