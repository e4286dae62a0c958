# RTL trim decoder tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tests trim_reference.tcl]
source [file join $root benches lib bench_common.tcl]
source [file join $root benches lib trim_decoder.tcl]

set folder [file join [file normalize [pwd]] trim_decoder_test.[pid]]

# every offset code at gain 64 and every gain code at offset 0
set pairs {}
for {set offset -32} {$offset <= 31} {incr offset} {
    lappend pairs [list $offset 64]
}
for {set gain 0} {$gain <= 127} {incr gain} {
    lappend pairs [list 0 $gain]
}
puts "trim_decoder_test: running the RTL decoder on [llength $pairs] pairs"
if {[catch {trim_decoder::patterns $pairs $folder} patterns]} {
    puts "trim_decoder_test: $patterns"
    set patterns {}
}

set offset_misses {}
for {set offset -32} {$offset <= 31} {incr offset} {
    if {![dict exists $patterns $offset,64] ||
        [dict get $patterns $offset,64] ne [expected_trim_lines $offset 64]} {
        lappend offset_misses $offset
    }
}
set gain_misses {}
for {set gain 0} {$gain <= 127} {incr gain} {
    if {![dict exists $patterns 0,$gain] ||
        [dict get $patterns 0,$gain] ne [expected_trim_lines 0 $gain]} {
        lappend gain_misses $gain
    }
}
check "191 patterns returned" {[dict size $patterns] == 191}
check "every offset code matches the bench lines" {[llength $offset_misses] == 0}
check "every gain code matches the bench lines" {[llength $gain_misses] == 0}
if {[llength $offset_misses] > 0} {puts "trim_decoder_test: offsets differ at $offset_misses"}
if {[llength $gain_misses] > 0} {puts "trim_decoder_test: gains differ at $gain_misses"}

# codes garbled, missing or out of range
check "garbled offset refused" {[raises {trim_decoder::patterns {{x 64}} $folder} "*outside*"]}
check "garbled gain refused" {[raises {trim_decoder::patterns {{0 6x}} $folder} "*outside*"]}
check "missing gain refused" {[raises {trim_decoder::patterns {{5}} $folder} "*does not hold*"]}
check "offset 32 refused" {[raises {trim_decoder::patterns {{32 64}} $folder} "*outside*"]}
check "gain 128 refused" {[raises {trim_decoder::patterns {{0 128}} $folder} "*outside*"]}
check "no pairs refused" {[raises {trim_decoder::patterns {} $folder} "*no trim pairs*"]}

# output that is short, garbled or counted wrong
set good "trim 0 64 [expected_trim_lines 0 64]"
check "good row parsed" {[dict get [trim_decoder::parse $good {{0 64}}] 0,64] eq [expected_trim_lines 0 64]}
check "short row refused" {[raises {trim_decoder::parse "trim 0 64 1 0 1" {{0 64}}} "*fields*"]}
check "line of 2 refused" {[raises {trim_decoder::parse [string map {" 1 1 1" " 1 2 1"} $good] {{0 64}}} "*not 0 or 1*"]}
check "missing pair refused" {[raises {trim_decoder::parse $good {{0 64} {1 64}}} "*1 of 2*"]}
check "pair not asked refused" {[raises {trim_decoder::parse $good {{1 64}}} "*not asked*"]}
check "repeated pair refused" {[raises {trim_decoder::parse "$good\n$good" {{0 64}}} "*twice*"]}

file delete -force $folder
finish trim_decoder_test
