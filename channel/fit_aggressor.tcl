#!/usr/bin/env tclsh
# Aggressor multiplier search

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build channel aggressor]
set table [file join $root channel corners.tcl]
set limits [file join $root signoff seaglass_rx.limits.toml]
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set update [expr {"-update" in $argv}]

set target 30e-3
set tolerance 0.002
set settle 14e-9
set stop 22e-9
set cell INVx2_ASAP7_75t_R

proc fail {message} {
    puts stderr "fit_aggressor: $message"
    exit 1
}

proc say {message} {
    puts $message
    flush stdout
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Copy the kit inverter with its parasitic subcircuits
# Device lines become the OSDI N form without W, as signoff writes them.
proc extract_cell {kit cell scratch} {
    set source [file join $kit asap7 netlist asap7sc7p5t_28_R.sp]
    if {![file exists $source]} {
        fail "no kit netlist at $source"
    }
    set wanted [list $cell PM_${cell}%A PM_${cell}%Y]
    set lines {}
    set inside 0
    foreach line [split [slurp $source] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name in $wanted}]
        }
        if {!$inside} {
            continue
        }
        regsub {\s+\$.*$} $line "" line
        regsub -nocase {^M(\S+)} $line {N\1} line
        regsub -nocase {\s+W=\S+} $line "" line
        if {[string trim $line] ne "+"} {
            lappend lines $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    if {[llength [lsearch -all -regexp $lines {(?i)^\.subckt}]] != 3} {
        fail "could not find $cell and its parasitics in the kit netlist"
    }
    set path [file join $scratch $cell.spice]
    spit $path [join $lines \n]\n
    return $path
}

# Read the corners from the limits
proc read_corners {path} {
    set corners {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} [slurp $path] \x01] \x01] 1 end] {
        regexp {^[^\[]*} $block block
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                fail "a corner in $path has no $key"
            }
            dict set corner $key $value
        }
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# Run the package and the bank at one corner
proc simulate {corner mult} {
    global root scratch kit inverter settle stop
    set process [string toupper [dict get $corner process]]
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set deck [join [list \
        "aggressor at $name" \
        ".include [file join $kit asap7 models ngspice 7nm_$process.pm]" \
        ".include $inverter" \
        ".include [file join $root channel rx_package.spice]" \
        ".include [file join $root channel rx_aggressor.spice]" \
        ".temp [dict get $corner temp]" \
        "" \
        "vext ext 0 $vdd" \
        "xpackage ext die 0 rx_package" \
        "xaggressor clock die 0 rx_aggressor mult=$mult" \
        "vclock clock_source 0 pulse(0 $vdd 100p 15p 15p 985p 2n)" \
        "rclock clock_source clock 50" \
        "" \
        ".control" \
        "tran 1p $stop 0 2p" \
        "meas tran current avg i(vext) from=$settle to=$stop" \
        "meas tran high max v(die) from=$settle to=$stop" \
        "meas tran low min v(die) from=$settle to=$stop" \
        ".endc" \
        ".end"] \n]
    set path [file join $scratch $name.sp]
    set log [file join $scratch $name.log]
    spit $path $deck\n
    set here [pwd]
    cd $scratch
    set failed [catch {exec ngspice -b -o $log $path 2>@1} message]
    cd $here
    if {$failed} {
        fail "ngspice failed at $name: $message"
    }
    set text [slurp $log]
    if {[regexp -line -nocase {^.*(error|aborted|too small|failed).*$} $text line]} {
        fail "$name.log reports: [string trim $line]"
    }
    set result {}
    foreach key {current high low} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            fail "$name.log has no value for $key"
        }
        dict set result $key $value
    }
    dict set result current [expr {-[dict get $result current]}]
    return $result
}

# Prepare the scratch folder
file mkdir $scratch
spit [file join $scratch .spiceinit] \
    "set num_threads=1\nosdi [file join $kit asap7 models osdi bsimcmg.osdi]\n"
set inverter [extract_cell $kit $cell $scratch]
say "kit: copied $cell into [file tail $scratch]"

# Pick the corners and the starting table
set corners [read_corners $limits]
set chosen [lsearch -all -inline -not $argv -update]
if {[llength $chosen] > 0} {
    if {$update} {
        fail "-update needs every corner"
    }
    set corners [dict filter $corners key {*}$chosen]
}
say "corners: [dict keys $corners]"
set start [dict create]
if {[file exists $table]} {
    source $table
    set start $corners::aggressor_multiplier
}

# Scale the multiplier until the bank draws the target
# The bank current follows mult almost linearly, so a few proportional steps suffice.
set found [dict create]
set report {}
dict for {name corner} $corners {
    set mult [expr {[dict exists $start $name] ? [dict get $start $name] : 12000}]
    for {set i 0} {$i < 6} {incr i} {
        set result [simulate $corner $mult]
        set current [dict get $result current]
        set ripple [expr {[dict get $result high] - [dict get $result low]}]
        say [format "%s: mult %d draws %.3f mA, ripple %.2f mVpp" \
            $name $mult [expr {$current * 1e3}] [expr {$ripple * 1e3}]]
        if {abs($current / $target - 1.0) < $tolerance} {
            break
        }
        set mult [expr {int(round($mult * $target / $current))}]
    }
    if {abs($current / $target - 1.0) >= $tolerance} {
        fail "$name did not reach [expr {$target * 1e3}] mA"
    }
    dict set found $name $mult
    lappend report [format "%-8s %6d  %6.2f mA  %5.1f mVpp" $name $mult [expr {$current * 1e3}] [expr {$ripple * 1e3}]]
}

# Print the table
say "corner     mult   current    ripple"
foreach line $report {
    say $line
}

# Write the table into channel/corners.tcl when asked
if {$update} {
    set block "variable aggressor_multiplier \[dict create \\\n"
    foreach name [dict keys $found] {
        append block "        $name [dict get $found $name] \\\n"
    }
    append block "    \]"
    set text [slurp $table]
    if {![regsub {variable aggressor_multiplier \[dict create[^\]]*\]} $text $block text]} {
        fail "no aggressor_multiplier table in [file tail $table]"
    }
    spit $table $text
    say "wrote the table into [file tail $table]"
}
