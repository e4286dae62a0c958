# Flow report reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib flow_reports.tcl]

proc case_text {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# count routing violations
puts "flow_reports_test: DRC report"
set drc [case_text flow_route_drc.rpt]
check "three violations counted" {[flow_reports::route_violations $drc] == 3}
check "an empty report is clean" {[flow_reports::route_violations ""] == 0}
check "a record without its type fails" {[raises {flow_reports::route_violations "    srcs: net:_1_\n"} *unread*]}
check "an unknown line fails" {[raises {flow_reports::route_violations "$drc\nTotal: 3 violations\n"} *unread*]}

# read one corner's slack
puts "flow_reports_test: corner slack"
set log [case_text flow_sta_slack.log]
set slack [flow_reports::corner_slack $log]
check "setup slack in ns" {abs([dict get $slack setup] + 1.234567) < 1e-9}
check "hold slack in ns" {abs([dict get $slack hold] - 0.00825) < 1e-9}
check "slack in ns is read as ns" {abs([dict get [flow_reports::corner_slack [string map {1ps 1ns} $log]] hold] - 8.25) < 1e-9}
check "no unit fails" {[raises {flow_reports::corner_slack [string map {"time 1ps" ""} $log]} *unit*]}
check "no hold slack fails" {[raises {flow_reports::corner_slack [string map {"worst slack min 8.250" ""} $log]} *hold*]}
check "no setup slack fails" {[raises {flow_reports::corner_slack [string map {"worst slack max -1234.567" ""} $log]} *setup*]}
check "a garbled slack fails" {[raises {flow_reports::corner_slack [string map {-1234.567 -12x4} $log]} *unread*]}
check "two setup slacks fail" {[raises {flow_reports::corner_slack "$log\nworst slack max 1.0\n"} *two*]}
check "a missing report fails" {[raises {flow_reports::corner_slack ""} *]}

# take the worst of setup and hold, both orders
puts "flow_reports_test: worst slack"
check "setup worse than hold" {[flow_reports::worst_slack {setup -0.2 hold 0.01}] == -0.2}
check "hold worse than setup" {[flow_reports::worst_slack {setup 0.3 hold -0.05}] == -0.05}

# read the constraint check
puts "flow_reports_test: constraint check"
set log [case_text flow_check_setup.log]
set problems [flow_reports::constraint_problems $log]
check "both warnings found, Liberty noise outside the check left out" {[llength $problems] == 2
    && [string match "*15 unclocked* 1 listed, the first capture2.held*" [lindex $problems 0]]}
set problems [flow_reports::constraint_problems $log word_clock]
check "the word clock's port allowed as an endpoint" {[llength $problems] == 1
    && [string match "*15 unclocked*" [lindex $problems 0]]}
set extra [string map {"There is 1 unconstrained endpoint.\n  word_clock" "There are 2 unconstrained endpoints.\n  word_clock\n  lock"} $log]
check "another endpoint beside the word clock's is a problem" {[llength [flow_reports::constraint_problems $extra word_clock]] == 2}
check "a clean check has no problems" {[llength [flow_reports::constraint_problems "check_setup start\ncheck_setup done\n"]] == 0}
check "an unfinished check fails" {[raises {flow_reports::constraint_problems "check_setup start\nWarning: x\n"} *finish*]}
check "a check that never started fails" {[raises {flow_reports::constraint_problems "check_setup done\n"} *before*]}

finish flow_reports_test
