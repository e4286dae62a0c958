#!/usr/bin/env tclsh
# Channel fit and pulse check

set root [file dirname [file dirname [file normalize [info script]]]]
set channel [file join $root channel rx_channel.spice]
set scratch [file join $root build channel]
set plot [file join $root doc plots channel_loss.png]
set update [expr {"-update" in $argv}]

set target_db 7.0
set symbol 125e-12

# Stretch the 20-80 % edge of 25 ps to its full linear ramp
set edge [expr {25e-12 / 0.6}]

set pulse_start 50e-12
set pulse_stop 2e-9
set step 1e-12
set spacing 10e6
set top 20e9

proc fail {message} {
    puts stderr "fit_channel: $message"
    exit 1
}

proc say {message} {
    puts $message
    flush stdout
}

# Run one ngspice deck in the scratch folder
proc simulate {name body} {
    global scratch
    set deck [file join $scratch $name.sp]
    set log [file join $scratch $name.log]
    set handle [open $deck w]
    puts $handle $body
    close $handle
    file delete {*}[glob -nocomplain -directory $scratch *.txt] $log
    set here [pwd]
    cd $scratch
    set failed [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    if {$failed} {
        fail "ngspice failed on $name.sp: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^.*(error|aborted|too small|singular).*$} $text line]} {
        fail "$name.log reports: [string trim $line]"
    }
    if {![string match "*Simulation executed*" $text]} {
        fail "$name.log has no end of the analysis"
    }
}

# Read the numeric columns that wrdata wrote
proc read_table {name columns} {
    global scratch
    set path [file join $scratch $name]
    if {![file exists $path]} {
        fail "$name was not written"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $handle
            fail "$name has a line of [llength $fields] fields: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                fail "$name holds a value that is not a number: $field"
            }
        }
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] == 0} {
        fail "$name holds no data"
    }
    return $rows
}

# Build the test deck around the channel
proc testbench {override analysis} {
    global channel
    return [join [list \
        "channel check" \
        ".include $channel" \
        "" \
        "* differential source, 2 x 50 ohm" \
        "vp sp 0 [lindex $analysis 0]" \
        "vn sn 0 [lindex $analysis 1]" \
        "rsp sp inp 50" \
        "rsn sn inn 50" \
        "" \
        "xchannel inp inn outp outn rx_channel $override" \
        "" \
        "* far-end termination" \
        "rlp outp 0 50" \
        "rln outn 0 50" \
        "" \
        ".control" \
        [lindex $analysis 2] \
        ".endc" \
        ".end"] \n]
}

proc ac_source {} {
    return [list "dc 0 ac 0.5" "dc 0 ac 0.5 180"]
}

# Find the loss at one frequency for a trial scale
proc loss_at {scale frequency} {
    set control "ac lin 1 $frequency $frequency\nlet h = 2 * (v(outp) - v(outn))\nwrdata point.txt h"
    simulate point [testbench "loss=$scale" [concat [ac_source] [list $control]]]
    lassign [lindex [read_table point.txt 3] 0] f re im
    return [expr {-20.0 * log10(hypot($re, $im))}]
}

file mkdir $scratch [file dirname $plot]
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

# Read the committed scale
set handle [open $channel]
set text [read $handle]
close $handle
if {![regexp {params: loss=([0-9.eE+-]+)} $text -> committed]} {
    fail "no loss scale in $channel"
}
say "committed loss scale $committed"

# Bisect the loss scale onto the target
set low 0.5
set high 1.5
say "fit: bisecting the loss scale for $target_db dB at 4 GHz"
for {set i 0} {$i < 16} {incr i} {
    set middle [expr {($low + $high) / 2.0}]
    set loss [loss_at $middle 4e9]
    if {$loss < $target_db} {
        set low $middle
    } else {
        set high $middle
    }
}
set fitted [format %.4f [expr {($low + $high) / 2.0}]]
say "fit: scale $fitted gives [format %.3f [loss_at $fitted 4e9]] dB"

# Write the fitted scale when asked
if {$update && $fitted != $committed} {
    regsub {params: loss=[0-9.eE+-]+} $text "params: loss=$fitted" text
    set handle [open $channel w]
    puts -nonewline $handle $text
    close $handle
    say "fit: wrote scale $fitted into [file tail $channel]"
    set committed $fitted
} elseif {abs($fitted - $committed) > 0.001} {
    say "fit: the committed scale $committed differs from $fitted; rerun with -update"
}

# Sweep SDD21 of the committed channel
say "ac: sweeping SDD21 from 10 MHz to 20 GHz"
set points [expr {int(round($top / $spacing))}]
set control [join [list \
    "ac dec 40 10meg 20g" \
    "let h = 2 * (v(outp) - v(outn))" \
    "wrdata sweep.txt h" \
    "ac lin $points $spacing $top" \
    "let h = 2 * (v(outp) - v(outn))" \
    "wrdata grid.txt h"] \n]
simulate ac [testbench "" [concat [ac_source] [list $control]]]
set sweep [read_table sweep.txt 3]
set grid [read_table grid.txt 3]
if {abs([lindex $sweep end 0] / $top - 1.0) > 0.01 || [llength $grid] != $points} {
    fail "the ac sweep stopped early"
}

# Find the loss at 4 GHz on the linear grid
set loss_4ghz ""
foreach row $grid {
    lassign $row f re im
    if {abs($f - 4e9) < 1.0} {
        set loss_4ghz [expr {-20.0 * log10(hypot($re, $im))}]
    }
}
if {$loss_4ghz eq ""} {
    fail "4 GHz is not on the ac grid"
}
say "loss_4ghz_db = [format %.3f $loss_4ghz]"

# Simulate the single-symbol pulse
say "tran: one symbol of [format %.0f [expr {$symbol * 1e12}]] ps, 20-80 % edges of 25 ps"
set rise_end [expr {$pulse_start + $edge}]
set fall_start [expr {$pulse_start + $symbol}]
set fall_end [expr {$fall_start + $edge}]
set positive "dc 0 pwl(0 0 $pulse_start 0 $rise_end 0.5 $fall_start 0.5 $fall_end 0)"
set negative "dc 0 pwl(0 0 $pulse_start 0 $rise_end -0.5 $fall_start -0.5 $fall_end 0)"
set control [join [list \
    "tran $step $pulse_stop 0 $step" \
    "linearize v(outp) v(outn)" \
    "let pulse = v(outp) - v(outn)" \
    "wrdata pulse.txt pulse"] \n]
simulate tran [testbench "" [list $positive $negative $control]]
set simulated [read_table pulse.txt 2]
if {abs([lindex $simulated end 0] / $pulse_stop - 1.0) > 0.001} {
    fail "the transient stopped at [lindex $simulated end 0] s"
}

# Compute the same pulse from SDD21 by an inverse DFT
# The input is the trapezoid of the transient (width at half height one symbol), so the
# edges do not count as channel error.
proc sinc {x} {
    if {abs($x) < 1e-12} {
        return 1.0
    }
    set angle [expr {acos(-1) * $x}]
    return [expr {sin($angle) / $angle}]
}

proc inverse_dft {grid times} {
    global symbol edge pulse_start spacing
    set pi [expr {acos(-1)}]
    set center [expr {$pulse_start + ($symbol + $edge) / 2.0}]
    set spectrum {}
    foreach row $grid {
        lassign $row f re im
        set weight [expr {$symbol * [sinc [expr {$f * $symbol}]] * [sinc [expr {$f * $edge}]]}]
        lappend spectrum [list [expr {2.0 * $pi * $f}] [expr {$re * $weight}] [expr {$im * $weight}]]
    }
    set values {}
    foreach t $times {
        set sum 0.0
        foreach term $spectrum {
            lassign $term omega re im
            set phase [expr {$omega * ($t - $center)}]
            set sum [expr {$sum + $re * cos($phase) - $im * sin($phase)}]
        }
        # The half source and the one-sided sum cancel
        lappend values [expr {$sum * $spacing}]
    }
    return $values
}

say "dft: inverting [llength $grid] points of SDD21"
set times {}
set measured {}
foreach row $simulated {
    lassign $row t v
    if {int(round($t / $step)) % 2 == 0} {
        lappend times $t
        lappend measured $v
    }
}
set computed [inverse_dft $grid $times]

# Compare peak and shape
set peak_measured 0.0
set peak_computed 0.0
set squares 0.0
foreach a $measured b $computed {
    set peak_measured [expr {max($peak_measured, $a)}]
    set peak_computed [expr {max($peak_computed, $b)}]
    set squares [expr {$squares + ($a - $b) ** 2}]
}
set peak_error [expr {100.0 * ($peak_measured - $peak_computed) / $peak_computed}]
set rms_error [expr {100.0 * sqrt($squares / [llength $measured]) / $peak_computed}]
say "pulse peak [format %.2f [expr {$peak_measured * 1e3}]] mV simulated,\
    [format %.2f [expr {$peak_computed * 1e3}]] mV from SDD21, per volt of source"
say "pulse_peak_error_pct = [format %.3f $peak_error]"
say "pulse_rms_error_pct = [format %.3f $rms_error]"

# Write doc/plots/channel_loss.png
set data [file join $scratch sdd21.dat]
set handle [open $data w]
foreach row $sweep {
    lassign $row f re im
    puts $handle "[expr {$f / 1e9}] [expr {20.0 * log10(hypot($re, $im))}]"
}
close $handle
set script [join [list \
    "set terminal pngcairo size 600,400 font 'Sans,10'" \
    "set output '$plot'" \
    "set logscale x" \
    "set xrange \[0.01:20\]" \
    "set xlabel 'Frequency (GHz)'" \
    "set ylabel 'SDD21 (dB)'" \
    "set grid" \
    "set arrow from 4, graph 0 to 4, graph 1 nohead dashtype 2" \
    "set label '[format %.1f $loss_4ghz] dB at 4 GHz' at 3.6, -[format %.2f $loss_4ghz] - 1.5 right" \
    "plot '$data' using 1:2 with lines linewidth 2 notitle"] \n]
if {[catch {exec gnuplot << $script 2>@1} message]} {
    fail "gnuplot failed: $message"
}
say "plot: wrote [file tail $plot], [file size $plot] bytes"
