# IBIS bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib bench_common.tcl]
source [file join $root ibis make_ibis.tcl]

set settings [bench::setup ibis]
set work [dict get $settings work]
set python [file join $root build venv bin python]
set committed [file join $root ibis seaglass_rx.ibs]
foreach tool {ngspice git} {
    if {[auto_execok $tool] eq ""} {
        bench::fail "$tool is not installed"
    }
}
if {![file executable $python]} {
    bench::fail "no $python, make venv builds it"
}
if {![file readable $committed]} {
    bench::fail "missing the committed $committed"
}

# name the revision, and say when the tree differs from it
if {[catch {exec git -C $root rev-parse --short HEAD} revision]} {
    bench::fail "cannot read the revision: $revision"
}
if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
    bench::fail "cannot read the tree's state: $changes"
}
if {$changes ne ""} {
    append revision " with uncommitted changes"
}
set provenance [list "Revision $revision." \
    "Made by the ibis bench (benches/ibis.tcl) of" \
    "`signoff sim signoff/seaglass_rx.toml ibis`, which `make ibis` runs and" \
    "copies here. The bench simulates the netlist that signoff gives it."]

# regenerate the file from signoff's netlist
set regenerated [file join $work seaglass_rx.ibs]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
if {[catch {ibis::generate -netlist [dict get $settings netlist] \
        -models [ibis::model_folder [dict get $settings header]] \
        -osdi [file join $pdk asap7 models osdi bsimcmg.osdi] \
        -limits [file join $root signoff seaglass_rx.limits.toml] \
        -package [file join $root channel rx_package.spice] \
        -work $work -out $regenerated -provenance $provenance} results]} {
    bench::fail $results
}

# report each column's corner
foreach {column name} $ibis::columns {
    set result [dict get $results $column]
    puts [format "ibis: %-3s %-7s C_comp %.2f fF (spread %.1e over the band), R %.3f ohm to %.4f V" \
        $column $name [expr {[dict get $result c_comp] * 1e15}] [dict get $result c_spread] \
        [dict get $result resistance] [dict get $result zero_voltage]]
    foreach voltage {-0.5 0.0 1.0} {
        puts [format "ibis: %-3s %-7s ground clamp %.3e A at %+.2f V" $column $name \
            [ibis::table_current [dict get $result ground] $voltage] $voltage]
    }
    foreach voltage {-0.5 0.0 0.5} {
        puts [format "ibis: %-3s %-7s power clamp %.3e A at Vdd - Vpin = %+.2f V" $column $name \
            [ibis::table_current [dict get $result power] $voltage] $voltage]
    }
}

# Read it back and compare it with the committed file. The reader's lines are checked
# one by one, so a line it should not print ends the bench.
set patterns {{^ibis: } {^table_differences = \d+$} {^parse_errors = \d+$}}
set command [list $python [file join $root ibis read_ibis.py] $regenerated --reference $committed]
if {[catch {exec {*}$command 2>@1} output]} {
    bench::fail "the reader failed: $output"
}
set figures [dict create]
foreach line [split $output \n] {
    set known 0
    foreach pattern $patterns {
        if {[regexp -- $pattern $line]} {
            set known 1
        }
    }
    if {!$known} {
        bench::fail "the reader printed a line it should not: $line"
    }
    if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
        if {[dict exists $figures $name]} {
            bench::fail "the reader printed $name twice"
        }
        dict set figures $name $value
    } else {
        puts $line
    }
}
foreach name {parse_errors table_differences} {
    if {![dict exists $figures $name]} {
        bench::fail "the reader printed no $name"
    }
}

puts "parse_errors = [dict get $figures parse_errors]"
puts "table_differences = [dict get $figures table_differences]"
foreach {column name} $ibis::columns {
    puts [format "c_comp_%s_ff = %.2f" $name [expr {[dict get $results $column c_comp] * 1e15}]]
}
bench::print_cpu_minutes
