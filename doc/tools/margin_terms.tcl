#!/usr/bin/env tclsh
# Margin terms table of the worst eye at every corner

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/tools/margin_terms.tcl RUN_FOLDER (the spec folder of a signoff run)"
    exit 2
}
set folder [lindex $argv 0]
set corners {tt ss_hot ss_cold ff_hot ff_cold}

# lines of the table: label, figure, and the plan's typical figure where it gives one
set lines {
    {"level centres apart" pd_centre_mv 78}
    {"enumerated cursors" pd_cursors_mv "10 (ISI)"}
    {"tail" pd_tail_mv ""}
    {"memory bound" pd_memory_mv ""}
    {"slicer off the eye's centre" pd_slicer_mv ""}
    {"opening about the slicer without noise" pd_open_mv 68}
    {"σ, front end" pd_sigma_front_mv ""}
    {"σ, comparators" pd_sigma_comparator_mv ""}
    {"σ, jitter on the slope" pd_sigma_jitter_mv ""}
    {"Q × σ on each edge" pd_q_sigma_mv 7.6}
    {"opening about the slicer with noise, ahead of the quantiser" pd_open_noise_mv 53}
    {"quantised opening without noise" pd_quantised_noiseless_mv ""}
    {"quantised opening, pd_margin" pd_margin_mv 30}
    {"noise factor at which the worst eye closes" pd_margin_close_q ""}
    {"clocked gain with compression, outer level" pd_gain_outer ""}
    {"slew on a full-swing step" pd_slew_full_mv ""}
    {"memory bound a sample" pd_memory_bound_mv ""}
    {"offset left after the trims" pd_offset_left_mv ""}
    {"opening without noise, gain set to zero" pd_open_without_gain_mv ""}
    {"opening without noise, slew set to zero" pd_open_without_slew_mv ""}
    {"opening without noise, memory set to zero" pd_open_without_memory_mv ""}
    {"opening without noise, offset set to zero" pd_open_without_offset_mv ""}
    {"quantised opening, gain set to zero" pd_quantised_without_gain_mv ""}
    {"quantised opening, slew set to zero" pd_quantised_without_slew_mv ""}
    {"quantised opening, memory set to zero" pd_quantised_without_memory_mv ""}
    {"quantised opening, offset set to zero" pd_quantised_without_offset_mv ""}
}

# read each corner's figures and worst eye from the model bench's log
foreach corner $corners {
    set log [file join $folder model $corner command.log]
    if {![file readable $log]} {
        puts stderr "margin_terms: no log $log"
        exit 1
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^(pd_[a-z_]+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                puts stderr "margin_terms: $log: $name is '$value'"
                exit 1
            }
            set figure($corner,$name) $value
        } elseif {[regexp {^model: worst eye: codes_([a-z]+)\.txt, (sub-ADC \d) at ([-+0-9.]+) UI$} $line -> seed adc offset]} {
            set where($corner) "$seed, $adc, $offset UI"
        }
    }
    if {![info exists where($corner)]} {
        puts stderr "margin_terms: $log names no worst eye"
        exit 1
    }
}

# write the table
puts "| term (mV unless stated) | plan, typical | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
set eyes {}
foreach corner $corners {
    if {![info exists figure($corner,pd_eye_level)]} {
        puts stderr "margin_terms: the model bench at $corner printed no pd_eye_level"
        exit 1
    }
    set level [expr {int($figure($corner,pd_eye_level))}]
    lappend eyes "$where($corner), levels $level and [expr {$level + 1}]"
}
puts "| worst eye (codes, sub-ADC, offset, levels) | | [join $eyes { | }] |"
foreach entry $lines {
    lassign $entry label name plan
    set cells {}
    foreach corner $corners {
        if {![info exists figure($corner,$name)]} {
            puts stderr "margin_terms: the model bench at $corner printed no $name"
            exit 1
        }
        lappend cells $figure($corner,$name)
    }
    puts "| $label | $plan | [join $cells { | }] |"
}
