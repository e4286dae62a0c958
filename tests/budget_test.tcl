# Peak-distortion budget tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] budget_test.[pid]]
file mkdir $scratch
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root budget pd_margin.py]

# build the model from source
puts "budget_test: building rx_model"
set library [lmap name {rx_model params analog logic measure} {file join $root model $name.cpp}]
set status [catch {exec g++ -std=c++17 -O2 -o [file join $scratch rx_model] {*}$library 2>@1} output]
check "rx_model builds" {$status == 0}
if {$status} {
    puts $output
    finish budget_test
}

# run the budget: exit status, stdout and stderr
proc budget {args} {
    global python script scratch
    set status [catch {exec $python $script {*}$args 2> [file join $scratch stderr.txt]} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code -1
        }
    }
    set handle [open [file join $scratch stderr.txt]]
    set error [read $handle]
    close $handle
    return [list $code $output $error]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $text -> value]} {
        return "missing"
    }
    return $value
}

set model [list --model [file join $scratch rx_model]]
set tiny [file join $cases model_params_tiny.txt]
set codes [file join $cases model_codes_tiny.txt]

# Sampling 12.5 ps late leaves 60 mV at -0.1 UI and 20 mV at +0.1 UI about the slicer at 80 mV,
# worst taken in both orders.
puts "budget_test: tiny parameter set"
set late [file join $cases model_codes_late.txt]
lassign [budget $tiny --codes $late {*}$model] code output
puts $output
check "budget runs" {$code == 0}
check "pd margin is the +0.1 UI eye, 20 mV" {abs([figure $output pd_margin_mv] - 20.0) < 1e-6}
check "worst eye named" {[string match "*worst eye: model_codes_late.txt, sub-ADC 0 at +0.10 UI*" $output]}
check "noise stated" {[string match "*noise 1.05 mV rms*jitter 0.00 ps rms*" $output]}
check "error ratio called an estimate" {[string match "*error ratio estimate*" $output]}
lassign [budget $tiny --codes $late --offsets 0.1,-0.1 {*}$model] code output
check "same worst with the offsets reversed" {$code == 0 && abs([figure $output pd_margin_mv] - 20.0) < 1e-6}
lassign [budget $tiny --codes $late --offsets -0.1 {*}$model] code output
check "early side alone gives 60 mV" {$code == 0 && abs([figure $output pd_margin_mv] - 60.0) < 1e-6}

# Noise factor that closes the worst eye. At the tiny codes the -0.1 UI eye closes first, once
# 30 mV of noise (sigma 1.052632 mV) lifts level 2 over the 80 mV threshold to x = 9, past the slicer.
puts "budget_test: noise factor at which an eye closes"
set codes [file join $cases model_codes_tiny.txt]
lassign [budget $tiny --codes $codes --close-q {*}$model] code output
check "close Q of the tiny set is 28.50" {$code == 0 && abs([figure $output pd_margin_close_q] - 28.50) <= 0.015}
check "pd margin unchanged beside it" {abs([figure $output pd_margin_mv] - 60.0) < 1e-6}
lassign [budget $tiny --codes $codes {*}$model] code output
check "no close Q unless asked" {$code == 0 && [figure $output pd_margin_close_q] eq "missing"}

# terms of the worst eye from a known record with clocked terms
puts "budget_test: terms of the worst eye"
set clocked [file join $cases model_params_clocked.txt]
lassign [budget $clocked --codes $codes --offsets -0.1 {*}$model] code output
check "budget of the clocked record runs" {$code == 0 && abs([figure $output pd_margin_mv] - 20.0) < 1e-6}
foreach {name value} {
    pd_eye_level 2  pd_centre_mv 74.08  pd_cursors_mv 5.917  pd_tail_mv 0  pd_memory_mv 7.732  pd_slicer_mv 11.89
    pd_open_mv 48.54  pd_sigma_mv 1.053  pd_q_sigma_mv 5  pd_open_noise_mv 38.54  pd_quantised_noiseless_mv 60
    pd_open_without_gain_mv 37.73  pd_open_without_slew_mv 56.70  pd_open_without_memory_mv 56.33
    pd_open_without_offset_mv 54.60  pd_quantised_without_offset_mv 60  pd_gain_outer 0.9  pd_slew_full_mv 8
    pd_memory_bound_mv 3.957  pd_offset_left_mv 3
} {
    set printed [figure $output $name]
    check "budget prints $name = $value" {$printed ne "missing" && abs($printed - $value) < 0.006}
}
check "terms stated as progress" {[string match "*worst eye between levels 2 and 3: centres 74.08 mV apart*" $output]
    && [string match "*11.89 mV for the slicer off the eye's centre, leave 48.54 mV about the slicer*" $output]
    && [string match "*Q x sigma 5.00 mV*" $output]
    && [string match "*each clocked term removed: gain with compression 37.73, slew 56.70, memory 56.33*" $output]}
check "margin stays the quantised opening" {[figure $output pd_quantised_mv] eq "missing"}

# the worst over two codes files, in both orders: sampling 12.5 ps late leaves 20 mV, closing at Q = 13.19
foreach order [list [list $codes $late] [list $late $codes]] {
    set arguments {}
    foreach path $order {
        lappend arguments --codes $path
    }
    lassign [budget $tiny {*}$arguments --close-q {*}$model] code output
    set first [file tail [lindex $order 0]]
    check "worst codes taken with $first first" {$code == 0 && abs([figure $output pd_margin_mv] - 20.0) < 1e-6
        && [string match "*worst eye: model_codes_late.txt, sub-ADC 0 at +0.10 UI*" $output]}
    check "close Q at the worst codes with $first first" {abs([figure $output pd_margin_close_q] - 13.194) <= 0.015}
}

# the close-Q search on known openings, in both orders, shut at zero noise, and never shut
set probe {import sys; sys.path.insert(0, sys.argv[1]); import pd_margin as p
open_until = {"a": 10.0, "b": 7.0}
at = lambda case, q: open_until[case] - q
print("%.2f %.2f %.2f" % (p.close_q(at, ["a", "b"], 4.75), p.close_q(at, ["b", "a"], 4.75),
    p.close_q(lambda case, q: -1.0, ["a"], 4.75)))
try:
    p.close_q(lambda case, q: 1.0, ["a"], 4.75)
except p.BudgetError as error:
    print(error)}
set status [catch {exec $python -c $probe [file join $root budget]} output]
set lines [split $output \n]
check "close Q is the earliest case in both orders" {!$status && [lindex $lines 0] eq "7.00 7.00 0.00"}
check "an eye that never closes fails" {[string match "*still open at Q = 64*" [lindex $lines 1]]}

# the worst-of helper, unequal values in both orders
set probe {import sys; sys.path.insert(0, sys.argv[1]); import pd_margin as p
print(p.worst([(5.0, "a"), (3.0, "b")])[1], p.worst([(3.0, "b"), (5.0, "a")])[1])}
set status [catch {exec $python -c $probe [file join $root budget]} output]
check "worst picks the smaller in both orders" {!$status && $output eq "b b"}

# inputs that must fail
puts "budget_test: broken inputs"
lassign [budget [file join $cases no_such_file.txt] --codes $codes {*}$model] code
check "missing parameter file fails" {$code != 0}
lassign [budget $tiny --codes [file join $cases no_such_codes.txt] {*}$model] code
check "missing codes file fails" {$code != 0}
lassign [budget [file join $cases model_bad_number.txt] --codes $codes {*}$model] code output error
check "garbled parameter file fails" {$code != 0}
set fake [file join $scratch fake_model]
set handle [open $fake w]
puts $handle "#!/bin/sh\necho 'margin_mv = twelve'\necho 'sigma_min_mv = 1'\necho 'sigma_max_mv = 1'\necho 'tail_mv = 0'"
close $handle
file attributes $fake -permissions 0755
lassign [budget $tiny --codes $codes --model $fake] code output error
check "unparsed model figure fails" {$code != 0 && [string match "*twelve*" $error]}
set handle [open $fake w]
puts $handle "#!/bin/sh\necho 'sigma_min_mv = 1'"
close $handle
lassign [budget $tiny --codes $codes --model $fake] code output error
check "model without a margin fails" {$code != 0 && [string match "*no margin_mv*" $error]}
set handle [open $fake w]
puts $handle "#!/bin/sh\necho 'margin_mv = 12'\necho 'sigma_min_mv = 1'\necho 'sigma_max_mv = 1'\necho 'tail_mv = 0'"
close $handle
lassign [budget $tiny --codes $codes --model $fake] code output error
check "model without the worst eye's terms fails" {$code != 0 && [string match "*printed no eye_level*" $error]}
lassign [budget $tiny --codes $codes --model [file join $scratch no_model]] code
check "missing model fails" {$code != 0}

file delete -force $scratch
finish budget_test
