# Mismatch drawing tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches lib mismatch.tcl]
set cases [file join $root tests cases]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set scratch [file join /tmp mismatch_test.[pid]]
file mkdir $scratch

proc sample_statistics {seed nfin nf m count} {
    set sum 0.0
    set squares 0.0
    for {set i 0} {$i < $count} {incr i} {
        set value [mismatch::offset $seed "xadc[expr {$i % 4}].xcomp$i.nm[expr {$i % 29}]" $nfin $nf $m]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    return [list $mean [expr {sqrt(($squares - $count * $mean * $mean) / ($count - 1))}]]
}

# check the hash against published vectors
puts "mismatch_test: hash"
check "FNV-1a of 'a'" {[mismatch::fnv1a a] == 0xAF63DC4C8601EC8C}
check "FNV-1a of empty string" {[mismatch::fnv1a ""] == 0xCBF29CE484222325}
check "splitmix64 first output from 0" {[lindex [mismatch::splitmix 0] 1] == 0xE220A8397B1DCDAF}

# check repeatability and independence
puts "mismatch_test: draws"
set first [mismatch::offset alder xadc2.xcomp7.nm6 32 8 1]
check "same path and seed repeat" {$first == [mismatch::offset alder xadc2.xcomp7.nm6 32 8 1]}
check "path case does not matter" {$first == [mismatch::offset alder XADC2.xcomp7.NM6 32 8 1]}
check "another path differs" {$first != [mismatch::offset alder xadc2.xcomp7.nm5 32 8 1]}
check "another sub-ADC differs" {$first != [mismatch::offset alder xadc3.xcomp7.nm6 32 8 1]}
check "another seed differs" {$first != [mismatch::offset birch xadc2.xcomp7.nm6 32 8 1]}
check "seeds differ from each other" {[mismatch::offset birch xctle.nm1 4 90 1] != [mismatch::offset cedar xctle.nm1 4 90 1]}
check "size scales the same draw" {abs([mismatch::offset alder xctle.nm1 4 1 1] / [mismatch::offset alder xctle.nm1 4 4 1] - 2.0) < 1e-12}
check "unknown seed refused" {[raises {mismatch::offset walnut xctle.nm1 4 90 1} "*unknown seed*"]}
check "zero fins refused" {[raises {mismatch::sigma 0 1 1} "*positive*"]}

# check sigma and mean over many paths at two sizes
puts "mismatch_test: statistics over 4000 paths at 4 and 256 fins"
foreach {nfin nf m} {4 1 1 32 8 1} {
    set fins [expr {$nfin * $nf * $m}]
    set expected [expr {0.027 / sqrt($fins)}]
    lassign [sample_statistics alder $nfin $nf $m 4000] mean sigma
    puts [format "mismatch_test: %d fins: sigma %.4f mV (expected %.4f), mean %.4f mV" \
        $fins [expr {$sigma * 1e3}] [expr {$expected * 1e3}] [expr {$mean * 1e3}]]
    check "sigma at $fins fins within 4 %" {abs($sigma / $expected - 1.0) < 0.04}
    check "mean at $fins fins near zero" {abs($mean) < 0.07 * $expected}
}
lassign [sample_statistics cedar 4 1 1 4000] mean sigma
check "sigma of seed cedar within 4 %" {abs($sigma / 0.0135 - 1.0) < 0.04}

# check the copies of a small hierarchy
puts "mismatch_test: small netlist"
set cells [file join $cases mismatch_cells.spice]
set tops [list "xa in1 in2 out1 out2 vdd 0 stage" xa "xb in1 in2\n+ out3 out4 vdd 0 stage" xb]
set result [mismatch::expand [list $cells] $tops alder]
set text [dict get $result definitions]
set devices [dict get $result devices]
check "ten devices" {[llength $devices] == 10}
check "one copy per path" {[regexp -all {\.subckt pair__} $text] == 2 && [regexp -all {\.subckt stage__} $text] == 2}
check "copy names carry the path" {[string first ".subckt pair__alder__xb_xpair inp inn" $text] >= 0}
check "top lines keep their nodes" {[dict get $result tops] eq "xa in1 in2 out1 out2 vdd 0 stage__alder__xa\nxb in1 in2 out3 out4 vdd 0 stage__alder__xb"}
set value [mismatch::offset alder xa.xpair.nm1 4 8 1]
check "device line carries the negated draw" {[string first "NM1 outn inp tail vss nmos_lvt l=20n nfin=4 nf=8 m=1 delvtrand=[format %.6e [expr {-$value}]]" $text] >= 0}
set tail [lsearch -inline -index 0 $devices xb.nmtail]
check "continued line keeps its size" {[lrange $tail 1 3] eq {4 16 2}}
check "bracketed device has its path" {[lsearch -exact -index 0 $devices {xa.nmload[1]}] >= 0}
check "inline comment dropped" {[string first {$x} $text] < 0}
check "every transistor has delvtrand" {[regexp -all -line {^NM.*delvtrand=\S+$} $text] == 10}
check "other seed changes every value" {[lmap d [dict get [mismatch::expand [list $cells] $tops birch] devices] {lindex $d 4}] ne [lmap d $devices {lindex $d 4}]}

# check that bad input fails
puts "mismatch_test: bad input"
check "garbled size fails" {[raises {mismatch::uniquify [list [file join $cases mismatch_garbled.spice]] {"xa a b c d e vdd 0 pair" xa} alder} "*nfin 'four'*"]}
check "missing subckt fails" {[raises {mismatch::uniquify [list [file join $cases mismatch_missing.spice]] {"xa a b c d vdd 0 stage" xa} alder} "*missing subckt pair_missing*"]}
check "missing top subckt fails" {[raises {mismatch::uniquify [list $cells] {"xa a b c d vdd 0 nothing" xa} alder} "*missing subckt nothing*"]}
check "wrong node count fails" {[raises {mismatch::uniquify [list $cells] {"xa a b c d 0 stage" xa} alder} "*5 nodes*6 ports*"]}
set replica [mismatch::expand [list $cells] [list "xa a b c d vdd 0 stage" xa "xr e f g h vdd 0 stage" xa] alder]
check "replica shares its copy" {[llength [dict get $replica devices]] == 5 && [lindex [split [dict get $replica tops] \n] 1] eq "xr e f g h vdd 0 stage__alder__xa"}
check "one path for two subckts fails" {[raises {mismatch::uniquify [list $cells] [list "xa a b c d vdd 0 stage" xa "xb a b c d e vdd 0 pair" xa] alder} "*stands for both*"]}
check "missing file fails" {[raises {mismatch::uniquify [list [file join $cases no_such.spice]] {"xa a b c d vdd 0 stage" xa} alder} "*cannot read*"]}
set broken [file join $scratch unterminated.spice]
set handle [open $broken w]
puts $handle ".subckt pair a b\nNM1 a b a a nmos_lvt l=20n nfin=4\n"
close $handle
check "unterminated subckt fails" {[raises {mismatch::uniquify [list $broken] {"xa a b pair" xa} alder} "*no .ends*"]}
set short [file join $scratch short.spice]
set handle [open $short w]
puts $handle ".subckt pair a b\nNM1 a b nmos_lvt\n.ends\n"
close $handle
check "short transistor line fails" {[raises {mismatch::uniquify [list $short] {"xa a b pair" xa} alder} "*garbled*"]}
set sized [file join $scratch sized.spice]
set handle [open $sized w]
puts $handle ".subckt pair a b\nNM1 a b a a nmos_lvt l=20n nf=2\n.ends\n"
close $handle
check "transistor without nfin fails" {[raises {mismatch::uniquify [list $sized] {"xa a b pair" xa} alder} "*no nfin*"]}

# check a whole deck rewritten in place
puts "mismatch_test: deck"
set deck "small deck\n.include cells\nxa in1 in2\n+ out1 out2 vdd 0 stage\nvdd vdd 0 0.7\nxr in1 in2 o3 o4 t vdd 0 pair\n.end"
set rewritten [mismatch::apply $deck [list $cells] {xa xa xR xa.xpair} alder]
set lines [split $rewritten \n]
check "title stays first" {[lindex $lines 0] eq "small deck"}
check "continued instance rewritten on one line" {[lsearch -exact $lines "xa in1 in2 out1 out2 vdd 0 stage__alder__xa"] > 0}
check "replica placed on the copy of its path" {[lsearch -exact $lines "xr in1 in2 o3 o4 t vdd 0 pair__alder__xa_xpair"] > 0}
check "definitions ahead of the instances" {[lsearch -glob $lines ".subckt stage__alder__xa *"] < [lsearch -glob $lines "xa *"]}
check "other lines kept" {[lsearch -exact $lines "vdd vdd 0 0.7"] > 0 && [lindex $lines end] eq ".end"}
check "missing instance fails" {[raises {mismatch::apply $deck [list $cells] {xa xa xq xq} alder} "*no instance xq*"]}

# check the whole lane from the leaf netlists
puts "mismatch_test: lane"
set leaves [glob -nocomplain -directory [file join $root build xschem] rx_*.spice]
check "leaf netlists built" {[llength $leaves] == 8}
set pins "padp padn ph0 ph1 ph2 ph3 iref peak0 peak1 [join [lrepeat 152 0]] [join [lrepeat 60 nc]] vdd 0"
set files [concat $leaves [list [file join $root spice rx_sub_adc.spice] [file join $root spice rx_lane.spice]]]
if {[catch {mismatch::expand $files [list "xlane $pins rx_lane" ""] alder} lane]} {
    puts "mismatch_test: $lane"
    set lane [dict create definitions "" devices {}]
}
set lane_devices [dict get $lane devices]
puts "mismatch_test: [llength $lane_devices] transistors in rx_lane"
check "3,593 transistors in rx_lane" {[llength $lane_devices] == 3593}
check "sixty comparators copied" {[regexp -all {\.subckt rx_comparator__alder__xadc[0-3]_xcomp[0-9]+ } [dict get $lane definitions]] == 60}
check "paths unique" {[llength [lsort -unique [lmap d $lane_devices {lindex $d 0}]]] == 3593}
check "comparator path form" {[lsearch -index 0 $lane_devices xadc2.xcomp7.m6] >= 0}

# check that the kit takes delvtrand as a fall of |Vth| for both types
puts "mismatch_test: ngspice"
lassign [mismatch::uniquify [list $cells] {"xa inp inn outp outn tail vdd 0 pair" xa} alder] definitions top
set deck [file join $scratch sign.sp]
set handle [open $deck w]
puts $handle "delvtrand sign\n.include $pdk/asap7/models/ngspice/7nm_TT.pm\n.param cfac=1 rfac=1\n.include $cells"
puts $handle "$definitions$top\nxref inp inn outp outn tail vdd 0 pair"
puts $handle "vdd vdd 0 0.7\nvinp inp 0 0.5\nvinn inn 0 0.5\nvoutp outp 0 0.3\nvoutn outn 0 0.4\nvtail tail 0 0.1"
puts $handle ".control\nop\nshow n.xa.nm1 n.xref.nm1 n.xa.nm3 n.xref.nm3 : vth\necho sign-check-done\n.endc\n.end"
close $handle
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nosdi $pdk/asap7/models/osdi/bsimcmg.osdi"
close $handle
set here [pwd]
cd $scratch
set status [catch {exec ngspice -b $deck 2>@1} log]
cd $here
check "ngspice ran the sign deck" {[string first sign-check-done $log] >= 0}
set vth [dict create]
foreach line [split $log \n] {
    if {[regexp {^\s*device\s+(.*)$} $line -> names]} {
        set columns $names
    } elseif {[regexp {^\s*vth\s+(.*)$} $line -> values]} {
        foreach name $columns value $values {
            dict set vth $name $value
        }
    }
}
foreach {device nfin nf} {nm1 4 8 nm3 2 4} {
    set drawn [mismatch::offset alder xa.$device $nfin $nf 1]
    if {[dict exists $vth n.xa.$device] && [dict exists $vth n.xref.$device]} {
        set rise [expr {abs([dict get $vth n.xa.$device]) - abs([dict get $vth n.xref.$device])}]
    } else {
        set rise {}
    }
    puts "mismatch_test: $device drawn [format %.4f [expr {$drawn * 1e3}]] mV, |Vth| moved by $rise V"
    check "|Vth| of $device rises by the drawn value" {$rise ne {} && abs($rise - $drawn) < 2e-5}
}

file delete -force $scratch
finish mismatch_test
