# Lane bench tests on the behavioural lane

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set scratch [file join /tmp lane_bench_test.[pid]]
file mkdir $scratch


proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# header and cells as signoff would give them at tt
set header [file join $scratch header.spice]
write_file $header ".include $pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rfac=1.0\n.param cfac=1.0\n.param wire=1\n"

# two-transistor stand-in with the kit inverter's name and ports, for the aggressor bank
set cells [file join $scratch cells.spice]
write_file $cells ".subckt INVx2_ASAP7_75t_R VSS VDD A Y\nNM0 Y A VSS VSS nmos_rvt l=20n nfin=6\nNM1 Y A VDD VDD pmos_rvt l=20n nfin=6\n.ends\n"

# variants of the behavioural lane
set clean [read_file [file join $root tests cases behavioural_lane.spice]]
set variants [dict create clean $clean]
dict set variants half_gain [string map {".param behavioural_gain=2.8" ".param behavioural_gain=1.4"} $clean]
dict set variants swapped [string map {
    "v = v(padp)-v(padn)" "v = v(padn)-v(padp)"} $clean]
set no_hold $clean
for {set k 1} {$k <= 15} {incr k} {
    set no_hold [string map [list "slatch$k slice$k code$k window vss hold_switch" \
        "blatch$k code$k vss v = v(slice$k) * (v(ckc) > 0.35 ? 1 : 0)"] $no_hold]
}
dict set variants no_hold $no_hold

# the cursor of the behavioural lane through the channel, found from its pulse response
set phase 60

proc run_lane {name lane_text} {
    global root scratch header cells phase
    set folder [file join $scratch $name]
    file mkdir $folder
    set lane [file join $folder lane.spice]
    if {$lane_text ne ""} {
        write_file $lane $lane_text
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 0.7
    set ::env(SIGNOFF_CFAC) 1.0
    set ::env(SIGNOFF_RFAC) 1.0
    puts "lane bench: running the $name lane"
    set status [catch {exec tclsh [file join $root benches lane.tcl] -lane $lane \
        -codes [file join $root tests cases lane_codes_nominal.txt] -phase $phase 2>@1} output]
    set figures [dict create status $status output $output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# clean lane
set clean_run [run_lane clean [dict get $variants clean]]
check "clean lane runs" {[dict get $clean_run status] == 0}
check "clean lane has no error" {[figure $clean_run errors] == 0}
check "clean lane counts eight words" {[figure $clean_run bits] == 256}
check "clean lane counts eight words early and late" {[figure $clean_run bits_capture_early] == 256
    && [figure $clean_run bits_capture_late] == 256}
check "clean lane holds early and late capture" {[figure $clean_run errors_capture_early] == 0
    && [figure $clean_run errors_capture_late] == 0}
check "clean eye is open" {[figure $clean_run eye_min_mv] > 20}

# 10 mA drawn by a 70 ohm load at about 0.7 V over 16 Gb/s
set expected [expr {0.7 * 0.7 / 70.0 / 16e9 * 1e12}]
check "energy of a known load" {abs([figure $clean_run energy_pj_per_bit] / $expected - 1.0) < 0.05}
check "main tap is the largest" {[figure $clean_run isi_tap_0_mv] > 50
    && [figure $clean_run isi_tap_0_mv] > 3 * abs([figure $clean_run isi_tap_1_mv])}
check "every tap and the residual are printed" {[llength [lmap name {m1 0 1 2 3 4} {figure $clean_run isi_tap_${name}_mv}]] == 6
    && [figure $clean_run isi_fit_residual_mv] >= 0}
check "ripple is printed" {[figure $clean_run ripple_mvpp] > 1 && [figure $clean_run ripple_mvpp] < 100}

# half the gain halves the eye and costs the outer levels
set half_run [run_lane half_gain [dict get $variants half_gain]]
check "half-gain lane runs" {[dict get $half_run status] == 0}
check "half gain halves the eye" {abs([figure $half_run eye_min_mv] / [figure $clean_run eye_min_mv] - 0.5) < 0.1}
check "half gain misses the outer levels" {[figure $half_run errors] > 20}
check "half gain halves the main tap" {abs([figure $half_run isi_tap_0_mv] / [figure $clean_run isi_tap_0_mv] - 0.5) < 0.05}

# swapped pads invert every symbol
set swapped_run [run_lane swapped [dict get $variants swapped]]
check "swapped pads give errors" {[figure $swapped_run errors] > 100}

# a latch that resets with the strobe fails from the capture edge on
set no_hold_run [run_lane no_hold [dict get $variants no_hold]]
check "reset latch is read wrong at the capture edge" {[figure $no_hold_run errors] > 20}
check "reset latch is right early" {[figure $no_hold_run errors_capture_early] == 0}
known_miss "reset latch is read late" {[figure $no_hold_run errors_capture_late] > 20} \
    "the behavioural slice follows the next held value, so a capture 525 ps after sampling reads the next symbol of every sub-ADC, and the self-synchronising checker takes the stream four symbols ahead as right"

# a missing netlist ends the bench with a message
set missing_run [run_lane missing ""]
check "missing netlist fails" {[dict get $missing_run status] != 0
    && [string match "*missing netlist*" [dict get $missing_run output]]}

file delete -force $scratch
finish "lane bench"
