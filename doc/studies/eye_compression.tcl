# Held-level compression deck

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach part {benches/lib/lane_measure.tcl benches/lib/bench_common.tcl benches/lib/mismatch.tcl channel/stimulus.tcl} {
    source [file join $root $part]
}

# Read a corner of the locked limits, so that the deck's header follows the corners that
# signoff runs rather than a copy of them.
proc locked_corner {path name} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set fields [dict create]
        foreach key {name process vdd temp} {
            if {[regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> value]} {
                dict set fields $key $value
            }
        }
        foreach key {rfac cfac} {
            if {[regexp "$key\\s*=\\s*(\[-+0-9.eE\]+)" $block -> value]} {
                dict set fields $key $value
            }
        }
        if {![dict exists $fields name] || [dict get $fields name] ne $name} {
            continue
        }
        foreach key {process vdd temp rfac cfac} {
            if {![dict exists $fields $key] || ($key ne "process" && ![string is double -strict [dict get $fields $key]])} {
                error "corner $name in $path has no readable $key"
            }
        }
        dict set fields process [string toupper [dict get $fields process]]
        return $fields
    }
    error "no corner $name in $path"
}

# peaking codes that the logic found on the model in the CI run of 21e0a69, used unless -peak is given
set model_peaks {tt 2 ss_hot 2 ss_cold 1 ff_hot 3 ff_cold 1}

set options [dict create -corner ss_hot -wire 1 -stimulus levels -variant base -seed alder \
    -cursor {} -scale 0.5 -symbols 64 -slices one -peak {}]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "eye_compression: unknown option $name"
        exit 2
    }
    dict set options $name $value
}
set corner [dict get $options -corner]
if {[catch {locked_corner [file join $root signoff seaglass_rx.limits.toml] $corner} settings]} {
    puts stderr "eye_compression: $settings"
    exit 2
}
dict set settings peak [dict get $model_peaks $corner]
set vdd [dict get $settings vdd]
set cfac [dict get $settings cfac]
set wire [dict get $options -wire]
set variant [dict get $options -variant]
set stimulus [dict get $options -stimulus]
mismatch::check_seed [dict get $options -seed]

set work [file join $root build eye_compression \
    "${corner}_w${wire}_${variant}_${stimulus}_[dict get $options -slices][expr {[dict get $options -peak] eq "" ? "" : "_peak[dict get $options -peak]"}]"]
file mkdir $work
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# start-up file and corner header
set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nosdi $pdk/asap7/models/osdi/bsimcmg.osdi"
close $handle
set header [file join $work header.spice]
set handle [open $header w]
puts $handle "* $corner, [dict get $settings vdd] V, [dict get $settings temp] C"
puts $handle ".include $pdk/asap7/models/ngspice/7nm_[dict get $settings process].pm"
puts $handle ".temp [dict get $settings temp]"
puts $handle ".param vdd=$vdd"
puts $handle ".param rfac=[dict get $settings rfac]"
puts $handle ".param cfac=$cfac"
puts $handle ".param wire=$wire"
close $handle

# leaf netlists, a trial netlist in place of a leaf's for a variant
set cells {}
foreach cell {rx_term rx_ctle rx_cml_buffer rx_track_hold rx_comparator rx_ref_ladder
        rx_clock_buffer rx_bias} {
    set path [file join $root build xschem $cell.spice]
    set trial [file join $root doc studies ${cell}_$variant.spice]
    if {[file exists $trial]} {
        set path $trial
    }
    if {![file readable $path]} {
        puts stderr "eye_compression: missing netlist $path"
        exit 1
    }
    lappend cells $path
}

# The kit's devices are OSDI models, so every transistor takes an N ahead of its name, as in
# signoff's own cells file. The mismatch paths then match the lane's.
set cells_path [file join $work cells.spice]
set output [open $cells_path w]
foreach path $cells {
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^m} $line]} {
            set line "N$line"
        }
        puts $output $line
    }
    close $handle
}
close $output
set netlists [list $cells_path [file join $root spice rx_sub_adc.spice]]

# first sampling instant of slice 0, after the start-up
set ui 125e-12
set stream_start 100e-12
if {$stimulus in {levels pulse ac}} {
    set sample_base 1.4e-9
} else {
    if {![string is double -strict [dict get $options -cursor]]} {
        puts stderr "eye_compression: the pattern needs -cursor PS from the pulse deck"
        exit 2
    }
    set sample_base [expr {$stream_start + [dict get $options -cursor] * 1e-12}]
    while {$sample_base < 1.3e-9} {
        set sample_base [expr {$sample_base + 4 * $ui}]
    }
}

# stimulus: pad levels held for 1 ns each, or PRBS7 through the channel
set pam4 [stimulus::pam4_levels]
if {$stimulus eq "levels"} {
    set scale [dict get $options -scale]
    set levels {}
    foreach factor {-1.5 -1.0 -0.3733 0.3733 1.0 1.5} {
        lappend levels [expr {$factor * $scale * [lindex $pam4 3]}]
    }
    set dwell 1e-9
    set points [list 0 0.0 [expr {$sample_base - 0.4e-9}] 0.0]
    set t [expr {$sample_base - 0.35e-9}]
    foreach level $levels {
        lappend points $t $level [expr {$t + $dwell - 50e-12}] $level
        set t [expr {$t + $dwell}]
    }
    set stop [expr {$t - 0.2e-9}]
    set source "vdiff txp txn pwl([join [lmap {a b} $points {format "%.4e %.5f" $a $b}] { }])\n"
    append source "rtxp txp padp 50\nrtxn txn padn 50\n"
} elseif {$stimulus eq "pattern"} {
    set count [dict get $options -symbols]
    set bits [stimulus::prbs7 1 [expr {2 * ($count + 16)}]]
    set stream [stimulus::gray_symbols $bits]
    lassign [stimulus::pwl_pair $stream $ui 25e-12 $stream_start 0.0] pwl_p pwl_n
    set stop [expr {$stream_start + $count * $ui}]
    set source "vtiap tiap 0 $pwl_p\nvtian tian 0 $pwl_n\nrtiap tiap txp 50\nrtian tian txn 50\n"
    append source "xchannel txp txn padp padn rx_channel\n"
    lappend netlists [file join $root channel rx_channel.spice]
} elseif {$stimulus eq "ac"} {
    set source "vdiff txp txn dc 0 ac 1\nrtxp txp padp 50\nrtxn txn padn 50\n"
} elseif {$stimulus eq "pulse"} {
    set stream [lrepeat 40 0]
    lset stream 12 1
    set pulse_start [expr {$stream_start + 12 * $ui}]
    lassign [stimulus::pwl_pair $stream $ui 25e-12 $stream_start 0.0 [list 0.0 [lindex $pam4 3] 0.0 0.0]] pwl_p pwl_n
    set stop [expr {$stream_start + 28 * $ui}]
    set source "vtiap tiap 0 $pwl_p\nvtian tian 0 $pwl_n\nrtiap tiap txp 50\nrtian tian txn 50\n"
    append source "xchannel txp txn padp padn rx_channel\n"
    lappend netlists [file join $root channel rx_channel.spice]
} else {
    puts stderr "eye_compression: stimulus is levels, pulse, pattern or ac"
    exit 2
}

# front end, bias and clocks
set peak [expr {[dict get $options -peak] eq "" ? [dict get $settings peak] : [dict get $options -peak]}]
set deck "held-level compression, $corner, wire $wire, $variant, $stimulus\n"
append deck [bench::includes [concat [list $header] $netlists]]
append deck "vsupply vdd 0 {vdd}\niref 0 iref {20u/rfac}\n"
append deck "vpeak0 peak0 0 [expr {($peak & 1) ? $vdd : 0}]\nvpeak1 peak1 0 [expr {($peak & 2) ? $vdd : 0}]\n"
append deck $source
append deck [format "cpadp padp 0 %.4e\ncpadn padn 0 %.4e\n" [expr {115e-15 * $cfac}] [expr {115e-15 * $cfac}]]
append deck {xterm padp padn vdd 0 rx_term
xctle padp padn ctlep ctlen peak0 peak1 ictle vdd 0 rx_ctle
cctlep ctlep 0 {2f*cfac}
cctlen ctlen 0 {2f*cfac}
xbuffer ctlep ctlen bufp bufn ibuf vdd 0 rx_cml_buffer
cbufp bufp 0 {8f*cfac}
cbufn bufn 0 {8f*cfac}
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias
cictle ictle 0 {2f*cfac}
cibuf ibuf 0 {2f*cfac}
cvcm vcm 0 {2f*cfac}
}

# four phases, high at t = 0 as in the lane
set paths [dict create xterm xterm xctle xctle xbuffer xbuffer xbias xbias]
foreach k {0 1 2 3} {
    set fall [expr {$sample_base + $k * $ui - 12.5e-12}]
    if {$stimulus eq "ac"} {
        # slices 0 and 1 track with their comparators in reset, 2 and 3 hold
        append deck "vph$k phs$k 0 [expr {$k < 2 ? "{vdd}" : 0}]\n"
    } else {
        append deck [format "vph%d phs%d 0 pulse({vdd} 0 %.4e 25p 25p 225p 500p)\n" $k $k $fall]
    }
    append deck "rph$k phs$k ph$k 50\nxclock$k ph$k ck$k ckb$k ckc$k vdd 0 rx_clock_buffer\n"
    append deck "cck$k ck$k 0 {8f*cfac*wire}\ncckb$k ckb$k 0 {8f*cfac*wire}\ncckc$k ckc$k 0 {8f*cfac*wire}\n"
    dict set paths xclock$k xclock$k
}

# Slice 0 is whole, with the others whole too or with a fixed stand-in for their fifteen
# comparator inputs at 17.5 fF each, the comparator bench's input capacitance.
set trims [bench::trim_nets 0 64 vdd 0]
set full_slices [dict get {full {0 1 2 3} one {0} none {}} [dict get $options -slices]]
foreach k {0 1 2 3} {
    if {$k in $full_slices} {
        append deck "xadc$k bufp bufn ck$k ckb$k ck[expr {($k + 3) % 4}] ckc$k vcm ilad$k\n+ $trims\n+"
        for {set i 1} {$i <= 15} {incr i} {
            append deck " c${k}_$i"
        }
        append deck " vdd 0 rx_sub_adc\n"
        for {set i 1} {$i <= 15} {incr i} {
            append deck "cflop${k}_$i c${k}_$i 0 {0.6f*cfac}\n"
        }
        dict set paths xadc$k xadc$k
    } else {
        append deck "xhold$k bufp bufn ck$k ckb$k ck[expr {($k + 3) % 4}] hold${k}p hold${k}n vdd 0 rx_track_hold\n"
        append deck "cwirep$k hold${k}p 0 {6f*cfac*wire}\ncwiren$k hold${k}n 0 {6f*cfac*wire}\n"
        append deck "cstandp$k hold${k}p 0 262f\ncstandn$k hold${k}n 0 262f\n"
        append deck "cilad$k ilad$k 0 {2f*cfac}\n"
        dict set paths xhold$k xadc$k.xhold
    }
}

# saves, run and table
set saves {v(bufp) v(bufn) v(ctlep) v(ctlen) v(padp) v(padn) v(ph0)}
foreach k {0 1 2 3} {
    set hold($k) [expr {$k in $full_slices ? "xadc$k.hold" : "hold$k"}]
    lappend saves v($hold($k)p) v($hold($k)n) v(ckb$k) v(ckc$k)
}
foreach i {2 8 14} {
    lappend saves v(c0_$i)
}

# AC: tracking response from the buffer output to each tracking hold node
if {$stimulus eq "ac"} {
    append deck ".options rshunt=1e12\n.ac dec 50 1e8 1e11\n.control\nrun\n"
    foreach k {0 1} {
        append deck "let ratio$k = abs((v($hold($k)p) - v($hold($k)n)) / (v(bufp) - v(bufn)))\n"
        append deck "let relative$k = ratio$k / ratio$k\[0\]\n"
        append deck "meas ac tracking$k when relative$k=0.7071 fall=1\n"
        append deck "let low$k = ratio$k\[0\]\n"
        append deck "let through$k = db(v($hold($k)p) - v($hold($k)n))\n"
        append deck "meas ac direct$k find through$k at=1e8\nmeas ac nyquist$k find through$k at=4e9\n"
    }
    append deck "let buffer = abs(v(bufp) - v(bufn))\nlet buffer_relative = buffer / buffer\[0\]\n"
    append deck "meas ac buffer_band when buffer_relative=0.7071 fall=1\n"
    append deck "print tracking0 tracking1 low0 low1 buffer_band direct0 nyquist0 direct1 nyquist1\necho lane-run-complete\n.endc\n.end\n"
    set deck [mismatch::apply $deck $netlists $paths [dict get $options -seed]]
    set handle [open [file join $work held.sp] w]
    puts $handle $deck
    close $handle
    puts "eye_compression: running $corner wire $wire $variant ac [dict get $options -slices]"
    cd $work
    catch {exec ngspice -b -o held.log held.sp 2>@1}
    if {[catch {lane::check_log [file join $work held.log]} text]} {
        puts stderr $text
        exit 1
    }
    foreach name {tracking0 tracking1 buffer_band direct0 nyquist0 direct1 nyquist1} {
        puts [format "eye_compression: %s = %.4g" $name [lane::logged_value $text $name]]
    }
    exit 0
}

append deck "\n.save [join $saves { }] i(vsupply)\n.options klu\n"
append deck [format ".tran 1p %.4e 0 2p\n" $stop]
append deck ".control\nrun\nlinearize [join $saves { }] i(vsupply)\nset wr_singlescale\nset wr_vecnames\n"
append deck "wrdata held.txt [join $saves { }] i(vsupply)\necho lane-run-complete\n.endc\n.end\n"
set deck [mismatch::apply $deck $netlists $paths [dict get $options -seed]]

set deck_path [file join $work held.sp]
set handle [open $deck_path w]
puts $handle $deck
close $handle
puts "eye_compression: running $corner wire $wire $variant $stimulus [dict get $options -slices]"
set started [clock milliseconds]
set here [pwd]
cd $work
set status [catch {exec ngspice -b -o held.log held.sp 2>@1} result]
cd $here
if {[catch {lane::check_log [file join $work held.log]} text]} {
    puts stderr $text
    exit 1
}
puts "eye_compression: done in [expr {([clock milliseconds] - $started) / 1000}] s"

set columns [lmap name [concat $saves i(vsupply)] {string tolower $name}]
set table [lane::read_table [file join $work held.txt] $columns]

# Every sample of every slice: buffer output at the sampling edge, the hold node 3 ps before
# it, then 2 ps before and 150 ps after the strobe, in mV.
set half [expr {$vdd / 2.0}]
set rows {}
foreach k {0 1 2 3} {
    set samples [lane::rising_edges $table v(ckb$k) $half]
    set strobes [lane::rising_edges $table v(ckc$k) $half]
    foreach edge $samples {
        if {$edge < $sample_base - 50e-12 || $edge + 200e-12 > $stop} {
            continue
        }
        set strobe {}
        foreach s $strobes {
            if {$s > $edge} {
                set strobe $s
                break
            }
        }
        if {$strobe eq {}} {
            continue
        }
        set figures {}
        foreach {node t} [list buf $edge $hold($k) [expr {$edge - 3e-12}] $hold($k) [expr {$strobe - 2e-12}] \
                $hold($k) [expr {$strobe + 150e-12}]] {
            set p [lane::value_at $table v(${node}p) $t]
            set n [lane::value_at $table v(${node}n) $t]
            lappend figures [expr {($p - $n) * 1e3}] [expr {($p + $n) * 500.0}]
        }
        lappend rows [concat $k $edge $figures]
    }
}
set rows [lsort -real -index 1 $rows]

# stimulus record for the level tables
set handle [open [file join $work stimulus.txt] w]
if {$stimulus eq "levels"} {
    puts $handle "levels [expr {$sample_base - 0.35e-9}] $dwell $levels"
} else {
    puts $handle "stream $stream_start $ui $stream"
}
close $handle

set handle [open [file join $work samples.txt] w]
puts $handle "# slice time_ns buffer_mv buffer_cm_mv tracked_mv tracked_cm_mv held_mv held_cm_mv after_mv after_cm_mv"
foreach row $rows {
    puts $handle [format "%d %.4f %8.2f %7.1f %8.2f %7.1f %8.2f %7.1f %8.2f %7.1f" [lindex $row 0] \
        [expr {[lindex $row 1] * 1e9}] {*}[lrange $row 2 end]]
}
close $handle

# supply energy over the run
set energy 0.0
set previous {}
set supply_column [dict get [dict get $table index] i(vsupply)]
foreach row [dict get $table rows] {
    set t [lindex $row 0]
    set i [lindex $row $supply_column]
    if {$previous ne {}} {
        lassign $previous tp ip
        set energy [expr {$energy - $vdd * ($i + $ip) / 2.0 * ($t - $tp)}]
    }
    set previous [list $t $i]
}
puts [format "eye_compression: supply energy %.3f pJ over %.3f ns" [expr {$energy * 1e12}] [expr {$stop * 1e9}]]
puts "eye_compression: [llength $rows] samples in [file join $work samples.txt]"

# pulse: cursor time against the phase source, from the buffer's peak and the clock delay
if {$stimulus eq "pulse"} {
    set best {}
    foreach row [dict get $table rows] {
        set t [lindex $row 0]
        set y [expr {[lane::value_at $table v(bufp) $t] - [lane::value_at $table v(bufn) $t]}]
        if {$best eq {} || $y > [lindex $best 1]} {
            set best [list $t $y]
        }
    }
    set edge [lindex [lane::rising_edges $table v(ckb0) $half] 0]
    set delay [expr {$edge - $sample_base}]
    set cursor [expr {[lindex $best 0] - $pulse_start - $delay}]
    puts [format "eye_compression: buffer peak %.2f mV at %.1f ps after the symbol, clock delay %.1f ps, cursor %.1f ps" \
        [expr {[lindex $best 1] * 1e3}] [expr {([lindex $best 0] - $pulse_start) * 1e12}] [expr {$delay * 1e12}] [expr {$cursor * 1e12}]]
}
