# Bench corner settings

namespace eval corners {
    # Found by channel/fit_aggressor.tcl, which scales each corner's multiplier until the
    # bank draws 30 mA average from vdd_die behind rx_package, clock at 500 MHz.
    variable aggressor_multiplier [dict create \
        tt 13603 \
        ss_hot 14516 \
        ss_cold 14570 \
        ff_hot 12536 \
        ff_cold 12675 \
    ]
}

# Give the bench pad capacitance per side
# The pads make up 150 fF a side with the 35 fF of ESD in rx_term. They scale with the
# corner's cfac, as in the term bench, which command benches see only through SIGNOFF_CFAC.
proc corners::pad_capacitance {} {
    global env
    if {![info exists env(SIGNOFF_CFAC)]} {
        error "corners: SIGNOFF_CFAC is not set"
    }
    return [expr {115e-15 * $env(SIGNOFF_CFAC)}]
}
