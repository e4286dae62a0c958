# Sub-ADC measurements

namespace eval sub_adc {}

# Largest move of the held value across the strobes inside a window, differential and common
# mode, each from 2 ps before a strobe to 150 ps after it: {diff common} in volts
proc sub_adc::kicks {table strobes start stop {positive v(xadc.holdp)} {negative v(xadc.holdn)}} {
    set kick_diff 0.0
    set kick_common 0.0
    set counted 0
    foreach strobe $strobes {
        if {$strobe < $start || $strobe + 200e-12 > $stop} {
            continue
        }
        set before [expr {$strobe - 2e-12}]
        set after [expr {$strobe + 150e-12}]
        set p0 [lane::value_at $table $positive $before]
        set n0 [lane::value_at $table $negative $before]
        set p1 [lane::value_at $table $positive $after]
        set n1 [lane::value_at $table $negative $after]
        set kick_diff [expr {max($kick_diff, abs(($p1 - $n1) - ($p0 - $n0)))}]
        set kick_common [expr {max($kick_common, abs(($p1 + $n1) - ($p0 + $n0)) / 2.0)}]
        incr counted
    }
    if {$counted == 0} {
        error "sub_adc: no strobe inside the window"
    }
    return [list $kick_diff $kick_common]
}
