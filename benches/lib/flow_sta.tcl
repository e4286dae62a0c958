# OpenSTA on one corner of the flow's database

# read one corner's Liberty, the database and its constraints
foreach library $::env(FLOW_STA_LIBS) {
    read_liberty $library
}
read_db $::env(FLOW_STA_DB)
read_sdc $::env(FLOW_STA_SDC)

# check the constraints, or time the routed design with its extracted wires
if {$::env(FLOW_STA_MODE) eq "check"} {
    puts "check_setup start"
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
    puts "check_setup done"
} else {
    read_spef $::env(FLOW_STA_SPEF)
    set_propagated_clock [all_clocks]
    report_units
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3

    # print the die's size
    set block [ord::get_db_block]
    set die [$block getDieArea]
    set scale [expr {double([$block getDbUnitsPerMicron])}]
    puts [format "die %.2f %.2f um" [expr {([$die xMax] - [$die xMin]) / $scale}] \
        [expr {([$die yMax] - [$die yMin]) / $scale}]]
}
