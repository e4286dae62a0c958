# Expected trim line tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests trim_reference.tcl]
source [file join $root benches lib bench_common.tcl]

# split the 38 lines into their groups
proc groups {lines} {
    return [list [lrange $lines 0 14] [lrange $lines 15 17] [lrange $lines 18 24] \
        [lrange $lines 25 31] [lrange $lines 32 34] [lrange $lines 35 37]]
}
proc ones {lines} {
    return [llength [lsearch -all $lines 1]]
}

# nominal codes
lassign [groups [expected_trim_lines 0 64]] gain_units gain_bits offset_units offset_units_n offset_bits offset_bits_n
check "38 lines" {[llength [expected_trim_lines 0 64]] == 38}
check "gain 64 turns on units 1 to 8" {$gain_units eq [concat [lrepeat 8 0] [lrepeat 7 1]]}
check "gain 64 has no binary line on" {$gain_bits eq {1 1 1}}
check "offset 0 turns on units 1 to 4" {$offset_units eq {1 1 1 1 0 0 0}}
check "offset complements" {$offset_units_n eq {0 0 0 0 1 1 1} && $offset_bits_n eq {1 1 1}}

# ends of both ranges
lassign [groups [expected_trim_lines 31 127]] gain_units gain_bits offset_units offset_units_n offset_bits
check "gain 127 turns on every line" {[ones $gain_units] == 0 && [ones $gain_bits] == 0}
check "offset 31 turns on every line" {[ones $offset_units] == 7 && [ones $offset_bits] == 3}
lassign [groups [expected_trim_lines -32 0]] gain_units gain_bits offset_units offset_units_n offset_bits
check "gain 0 turns off every line" {[ones $gain_units] == 15 && [ones $gain_bits] == 3}
check "offset -32 turns off every line" {[ones $offset_units] == 0 && [ones $offset_bits] == 0}

# sign and bit order
lassign [groups [expected_trim_lines 9 0]] - - plus_units - plus_bits
lassign [groups [expected_trim_lines -9 0]] - - minus_units - minus_bits
check "offset +9 is 41 units" {[ones $plus_units] == 5 && $plus_bits eq {1 0 0}}
check "offset -9 is 23 units" {[ones $minus_units] == 2 && $minus_bits eq {1 1 1}}
lassign [groups [expected_trim_lines 0 67]] - gain_bits
check "gain 67 turns on bits 0 and 1" {$gain_bits eq {0 0 1}}

# nets
set scratch [file join [pwd] build tests trim_lines_[pid]]
file mkdir $scratch
set env(SIGNOFF_DIR) $scratch
check "nets follow the RTL decoder's lines" {[lrange [bench::trim_nets 0 64 vdd 0] 7 8] eq {0 vdd}}
set env(SIGNOFF_DIR) [file join $scratch missing_decoder]
set saved_root $bench::root
set bench::root [file join $scratch no_project]
catch {namespace delete ::trim_decoder}
check "a missing RTL decoder fails" {[raises {bench::trim_nets 5 64 vdd 0} "*"]}
set bench::root $saved_root
file delete -force $scratch

# codes out of range or garbled
check "offset 32 refused" {[raises {expected_trim_lines 32 64} "*outside*"]}
check "offset -33 refused" {[raises {expected_trim_lines -33 64} "*outside*"]}
check "gain 128 refused" {[raises {expected_trim_lines 0 128} "*outside*"]}
check "garbled code refused" {[raises {expected_trim_lines x 64} "*outside*"]}
check "empty code refused" {[raises {expected_trim_lines 0 {}} "*outside*"]}

finish trim_lines_test
