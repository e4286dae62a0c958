# Training traces

namespace eval training_trace {
    variable header {symbols state peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3 c_pre c_main c_post h}
    variable trims {offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3}
}

# Rows of a `--trace` file up to run symbols, each a dict keyed by the header. The rows must
# reach the run's end, because the steady bands come from its second half.
proc training_trace::read {path run} {
    variable header
    if {![string is integer -strict $run] || $run < 2} {
        error "training_trace: run length '$run' is not a symbol count"
    }
    if {![file readable $path]} {
        error "training_trace: no trace $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle

    if {[lindex $lines 0] ne $header} {
        error "training_trace: $path does not start with the trace header"
    }
    set rows {}
    set last -1
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header] ||
            [lsearch -not -regexp $line {^-?\d+$}] >= 0} {
            error "training_trace: line $number of $path is not [llength $header] whole numbers: $line"
        }
        set symbols [lindex $line 0]
        if {$symbols <= $last} {
            error "training_trace: line $number of $path does not follow on from symbol $last"
        }
        set last $symbols
        if {$symbols > $run} {
            break
        }
        set row [dict create]
        foreach name $header value $line {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {$last < $run} {
        error "training_trace: $path ends at symbol $last, before the run's $run"
    }
    return $rows
}

# Convergence of the trims: the symbol count of the first row from which every trim stays
# within its steady band, the range it covers over the second half of the run widened by one
# code each way. Returns the count, the trim last outside its band (or none) and the bands.
proc training_trace::convergence {rows run} {
    variable trims
    set half [expr {$run / 2}]
    set bands [dict create]
    foreach name $trims {
        set values {}
        foreach row $rows {
            if {[dict get $row symbols] >= $half} {
                lappend values [dict get $row $name]
            }
        }
        if {[llength $values] == 0} {
            error "training_trace: no row in the second half of the run"
        }
        set values [lsort -integer $values]
        dict set bands $name [list [expr {[lindex $values 0] - 1}] [expr {[lindex $values end] + 1}]]
    }

    # find the last row with a trim outside its band, which is never the last row
    set converged [dict get [lindex $rows 0] symbols]
    set outside none
    set index 0
    foreach row $rows {
        incr index
        dict for {name band} $bands {
            set value [dict get $row $name]
            if {$value < [lindex $band 0] || $value > [lindex $band 1]} {
                set converged [dict get [lindex $rows $index] symbols]
                set outside $name
            }
        }
    }
    return [list $converged $outside $bands]
}
