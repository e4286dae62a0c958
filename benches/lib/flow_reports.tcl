# Flow report readers

namespace eval flow_reports {}

# Count the violations in detailed routing's DRC report. Every line must be part of a
# violation's record, so a report of another form fails rather than reading as clean.
proc flow_reports::route_violations {text} {
    set count 0
    set expect_record 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
            set expect_record 1
        } elseif {$expect_record && [regexp {^(srcs:|bbox = \(|comment:|congestion)} $line]} {
            continue
        } else {
            error "flow_reports: unread line in the DRC report: $line"
        }
    }
    return $count
}

# Worst setup and hold slack in ns from one corner's timing, as printed by
# report_units and report_worst_slack -max and -min
proc flow_reports::corner_slack {text} {
    set scale {}
    set slack [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^time\s+1(ps|ns)$} $line -> unit]} {
            if {$scale ne ""} {
                error "flow_reports: two time units in the timing report"
            }
            set scale [expr {$unit eq "ps" ? 0.001 : 1.0}]
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            if {![string is double -strict $value]} {
                error "flow_reports: unread slack '$value'"
            }
            set key [expr {$kind eq "max" ? "setup" : "hold"}]
            if {[dict exists $slack $key]} {
                error "flow_reports: two $key slacks in the timing report"
            }
            dict set slack $key $value
        }
    }
    if {$scale eq ""} {
        error "flow_reports: no time unit in the timing report"
    }
    foreach key {setup hold} {
        if {![dict exists $slack $key]} {
            error "flow_reports: no $key slack in the timing report"
        }
        dict set slack $key [expr {[dict get $slack $key] * $scale}]
    }
    return $slack
}

# Worst of the setup and hold slack of one corner
proc flow_reports::worst_slack {slack} {
    return [expr {min([dict get $slack setup], [dict get $slack hold])}]
}

# Problems that check_setup finds in the constraints, each a warning with the objects listed
# under it. The word clock's own output port is a clock rather than data, so an endpoint
# named in allowed_endpoints is no problem.
proc flow_reports::constraint_problems {text {allowed_endpoints {}}} {
    set groups {}
    set inside 0
    foreach line [split $text \n] {
        if {[string trim $line] eq "check_setup start"} {
            if {$inside} {
                error "flow_reports: two constraint checks in one report"
            }
            set inside 1
        } elseif {[string trim $line] eq "check_setup done"} {
            if {!$inside} {
                error "flow_reports: the constraint check ended before it started"
            }
            set problems {}
            foreach group $groups {
                set header [lindex $group 0]
                set objects [lrange $group 1 end]
                if {[regexp {^Warning: There (is|are) (\d+) unconstrained endpoints?\.$} $header -> verb count]
                        && $count == [llength $objects]} {
                    set others 0
                    foreach object $objects {
                        if {$object ni $allowed_endpoints} {
                            incr others
                        }
                    }
                    if {$others == 0} {
                        continue
                    }
                }
                if {[llength $objects] == 0} {
                    lappend problems $header
                } else {
                    lappend problems "$header [llength $objects] listed, the first [lindex $objects 0]"
                }
            }
            return $problems
        } elseif {$inside && [string trim $line] ne ""} {
            if {[regexp {^\s} $line] && [llength $groups] > 0} {
                set last [lindex $groups end]
                lset groups end [linsert $last end [string trim $line]]
            } else {
                lappend groups [list [string trim $line]]
            }
        }
    }
    error "flow_reports: the constraint check did not finish"
}
