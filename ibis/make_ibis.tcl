# IBIS generator of the receiver input

namespace eval ibis {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # IBIS columns: typical, slow-weak (min) and fast-strong (max)
    variable columns {typ tt min ss_hot max ff_cold}

    # Every table shares one grid of table voltages, -Vdd to 2 Vdd at the highest Vdd
    variable grid_low -0.75
    variable grid_high 1.5
    variable grid_step 0.025

    # C_comp band: the 8 GBd signal up to twice its Nyquist frequency
    variable band_low 0.5e9
    variable band_high 8e9

    # The differential threshold stands for one LSB of the flash
    variable vdiff 0.020

    variable model_name seaglass_rx_in
    variable file_name seaglass_rx.ibs
    variable ami_library seaglass_rx_ami.so
    variable ami_parameters seaglass_rx_ami.ami
}

proc ibis::read_text {path} {
    if {![file readable $path]} {
        error "ibis: missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE value with an optional scale suffix
proc ibis::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> value suffix]} {
        error "ibis: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$value * $scale}]
        }
    }
    error "ibis: '$text' has an unknown scale"
}

# Corner settings from the locked limits file, by name
proc ibis::read_corners {path names} {
    set text [read_text $path]
    set corners [dict create]
    set starts {}
    foreach block [regexp -all -inline -indices -line {^\s*\[\[?[^\]]*\]\]?\s*$} $text] {
        lappend starts [lindex $block 0]
    }
    lappend starts [string length $text]
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set section [string range $text [lindex $starts $k] [expr {[lindex $starts [expr {$k + 1}]] - 1}]]
        if {![regexp {^\s*\[\[corner\]\]} $section]} {
            continue
        }
        set corner [dict create]
        foreach line [split $section \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {[regexp {^(name|process)\s*=\s*"([^"]*)"$} $line -> key value]} {
                dict set corner $key $value
            } elseif {[regexp {^(vdd|temp)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
                dict set corner $key [expr {double($value)}]
            } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $line -> pairs]} {
                foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $pairs] {
                    dict set corner $key [expr {double($value)}]
                }
            }
        }
        if {[dict exists $corner name]} {
            dict set corners [dict get $corner name] $corner
        }
    }
    set chosen [dict create]
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "ibis: no corner $name in $path"
        }
        foreach key {process vdd temp rfac cfac} {
            if {![dict exists $corners $name $key]} {
                error "ibis: corner $name in $path has no $key"
            }
        }
        dict set chosen $name [dict get $corners $name]
    }
    return $chosen
}

# Folder of the kit's ngspice models, from the .include line of a corner header
proc ibis::model_folder {header_path} {
    set text [read_text $header_path]
    if {![regexp -line {^\.include\s+(\S+)/7nm_[A-Z]+\.pm\s*$} $text -> folder]} {
        error "ibis: $header_path includes no 7nm_*.pm model file"
    }
    return $folder
}

proc ibis::corner_header {name corner folder} {
    set models [file join $folder "7nm_[string toupper [dict get $corner process]].pm"]
    if {![file readable $models]} {
        error "ibis: missing model file $models for corner $name"
    }
    set text "* $name\n.include $models\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    foreach key {rfac cfac wire} {
        if {[dict exists $corner $key]} {
            append text ".param $key=[dict get $corner $key]\n"
        }
    }
    return $text
}

# Copy rx_term with its centre tap brought out as a port, so a source can hold it.
# The body is copied unchanged, so every device and value is the netlist's own.
proc ibis::probe_cell {netlist_text} {
    set lines [split $netlist_text \n]
    set start [lsearch -regexp $lines {^\.subckt\s+rx_term\s}]
    if {$start < 0} {
        error "ibis: the netlist has no rx_term"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "ibis: rx_term has no .ends"
    }
    set ports [lrange [lindex $lines $start] 2 end]
    if {$ports ne {inp inn vdd vss}} {
        error "ibis: rx_term has ports '$ports', not 'inp inn vdd vss'"
    }
    set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]
    if {[lsearch -regexp $body {^\S+\s+(\S+\s+)*ct(\s|$)}] < 0} {
        error "ibis: rx_term has no centre tap net ct"
    }
    return [join [list ".subckt rx_term_probe inp inn vdd vss ct" {*}$body ".ends"] \n]
}

# Supply package values from the package subcircuit
proc ibis::read_package {path} {
    set text [read_text $path]
    set values [dict create]
    foreach {element key} {rpackage r lpackage l cdie decap cdamped damped_decap rdamp damping} {
        if {![regexp -line -nocase "^$element\\s+\\S+\\s+\\S+\\s+(\\S+)" $text -> value]} {
            error "ibis: $path has no $element"
        }
        dict set values $key [spice_number $value]
    }
    return $values
}

proc ibis::deck {name header probe_path netlist_path grid power_low power_high step} {
    lassign $grid low high
    return [string map [list @NAME@ $name @HEADER@ $header @PROBE@ $probe_path \
        @NETLIST@ $netlist_path @LOW@ $low @HIGH@ $high @PLOW@ $power_low @PHIGH@ $power_high \
        @STEP@ $step @FLOW@ $ibis::band_low @FHIGH@ $ibis::band_high] {Seaglass-rx IBIS sweeps at @NAME@
.include @HEADER@
.include @NETLIST@
.include @PROBE@

* free cell behind its pads, for the rest voltage
* The pads make up 150 fF a side with the 35 fF of ESD.
xfree freep freen vddfree 0 rx_term
cfreep freep 0 {115f*cfac}
cfreen freen 0 {115f*cfac}
vfree vddfree 0 {vdd}

* swept pin, the other pin and the centre tap held at the rest voltage
xpin pin other vdd vss ct rx_term_probe
cpad pin vss {115f*cfac}
cother other vss {115f*cfac}
vsupply vdd 0 {vdd}
vground vss 0 0
vpin pin 0 dc 0 ac 1
vother other 0 dc 0
vct ct 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rest voltage of the free cell
op
let rest_voltage = v(xfree.ct)
let rest_pad = v(freep)
print rest_voltage rest_pad
set rest = "$&rest_voltage"

* rest currents
alter vct dc = $rest
alter vother dc = $rest
alter vpin dc = $rest
op
let rest_pin = i(vpin)
let rest_supply = i(vsupply)
let rest_ground = i(vground)
print rest_pin rest_supply rest_ground

* sweeps of the ground and power clamp grids
dc vpin @LOW@ @HIGH@ @STEP@
wrdata ground_sweep.txt i(vpin) i(vsupply) i(vground)
dc vpin @PLOW@ @PHIGH@ @STEP@
wrdata power_sweep.txt i(vpin) i(vsupply) i(vground)

* admittance at rest
alter vpin dc = $rest
ac lin 31 @FLOW@ @FHIGH@
let input_c = imag(-i(vpin))/(2*pi*real(frequency))
let input_g = real(-i(vpin))
wrdata admittance.txt input_c input_g
echo ibis-run-complete
.endc

.end
}]
}

proc ibis::check_log {path} {
    set text [read_text $path]
    foreach pattern {{[Ee]rror} {[Aa]borted} {[Tt]imestep too small} {[Ss]ingular matrix} {no convergence}} {
        if {[regexp -line "^.*$pattern.*$" $text line]} {
            error "ibis: ngspice failed in $path: $line"
        }
    }
    if {![regexp -line {^ibis-run-complete} $text]} {
        error "ibis: ngspice did not finish in $path"
    }
    return $text
}

proc ibis::logged {text name} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)\\s*$" $text -> value]} {
        error "ibis: the ngspice log has no $name"
    }
    return $value
}

# Rows of a wrdata file, with its header of vector names checked
proc ibis::read_rows {path names} {
    set lines [split [string trim [read_text $path]] \n]
    set header [join [lindex $lines 0] " "]
    if {$header ne [join $names " "]} {
        error "ibis: $path has columns '$header', not '$names'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "ibis: $path has a short row '$line'"
        }
        foreach value $line {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                error "ibis: $path has '$value' for a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 3} {
        error "ibis: $path has [llength $rows] rows"
    }
    return $rows
}

# Split the pin's current into its devices and its termination.
# rows: pin voltage and the currents of vpin, vsupply and vground; rest: the same at rest.
# Each device's current is the change of its rail's current from rest, into the pin.
# Returns rows of voltage, total, ground device, power device and termination, into the pin.
proc ibis::split_currents {rows rest} {
    lassign $rest rest_pin rest_supply rest_ground
    set parts {}
    foreach row $rows {
        lassign $row voltage pin supply ground
        set total [expr {-$pin}]
        set ground_device [expr {$ground - $rest_ground}]
        set power_device [expr {$supply - $rest_supply}]
        set termination [expr {$total - $ground_device - $power_device}]
        lappend parts [list $voltage $total $ground_device $power_device $termination]
    }
    return $parts
}

# Least-squares line through the termination's current: resistance, zero-current voltage,
# and the largest distance of a point from the line
proc ibis::fit_termination {parts} {
    set count 0
    set sum_v 0.0
    set sum_i 0.0
    set sum_vv 0.0
    set sum_vi 0.0
    foreach part $parts {
        set v [lindex $part 0]
        set i [lindex $part 4]
        incr count
        set sum_v [expr {$sum_v + $v}]
        set sum_i [expr {$sum_i + $i}]
        set sum_vv [expr {$sum_vv + $v * $v}]
        set sum_vi [expr {$sum_vi + $v * $i}]
    }
    set denominator [expr {$count * $sum_vv - $sum_v * $sum_v}]
    if {$count < 2 || $denominator == 0} {
        error "ibis: cannot fit the termination to $count points"
    }
    set slope [expr {($count * $sum_vi - $sum_v * $sum_i) / $denominator}]
    set offset [expr {($sum_i - $slope * $sum_v) / $count}]
    if {$slope <= 0} {
        error "ibis: the termination's conductance is $slope S"
    }
    set residual 0.0
    foreach part $parts {
        set distance [expr {abs([lindex $part 4] - $offset - $slope * [lindex $part 0])}]
        set residual [expr {max($residual, $distance)}]
    }
    return [list [expr {1.0 / $slope}] [expr {-$offset / $slope}] $residual]
}

# Clamp tables of one corner.
# The termination, R to V0, is split into its Thevenin pair, R Vdd/V0 to Vdd and
# R Vdd/(Vdd - V0) to ground, which together draw exactly (V - V0)/R at every pin voltage.
proc ibis::clamp_tables {ground_parts power_parts vdd resistance rest_voltage} {
    set to_power [expr {$rest_voltage / $vdd / $resistance}]
    set to_ground [expr {(1.0 - $rest_voltage / $vdd) / $resistance}]
    set ground_table {}
    foreach part $ground_parts {
        lassign $part voltage - ground_device
        lappend ground_table [list [format %.4f $voltage] \
            [expr {$ground_device + $to_ground * $voltage}]]
    }
    set power_table {}
    foreach part $power_parts {
        lassign $part voltage - - power_device
        lappend power_table [list [format %.4f [expr {$vdd - $voltage}]] \
            [expr {$power_device + $to_power * ($voltage - $vdd)}]]
    }
    return [list [lsort -real -index 0 $ground_table] [lsort -real -index 0 $power_table]]
}

# Mean input capacitance over the band, and its spread as a share of the mean
proc ibis::capacitance {rows} {
    set values {}
    foreach row $rows {
        lassign $row frequency value
        if {$frequency >= $ibis::band_low * 0.999 && $frequency <= $ibis::band_high * 1.001} {
            lappend values $value
        }
    }
    if {[llength $values] < 2} {
        error "ibis: [llength $values] admittance points in the band"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean <= 0} {
        error "ibis: the input capacitance is $mean F"
    }
    set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}]
    return [list $mean $spread]
}

# Simulate one corner and return its measurements
proc ibis::run_corner {work name corner folder osdi probe_path netlist_path} {
    set header_path [file join $work header_$name.spice]
    set handle [open $header_path w]
    puts -nonewline $handle [corner_header $name $corner $folder]
    close $handle

    # sweep the pin over -Vdd to 2 Vdd on each table's own voltage axis
    set vdd [dict get $corner vdd]
    set grid [list $ibis::grid_low $ibis::grid_high]
    set power_low [format %.4f [expr {$vdd - $ibis::grid_high}]]
    set power_high [format %.4f [expr {$vdd - $ibis::grid_low}]]
    set folder_run [file join $work $name]
    file mkdir $folder_run
    set deck_path [file join $folder_run ibis_$name.sp]
    set handle [open $deck_path w]
    puts $handle [deck $name $header_path $probe_path $netlist_path $grid $power_low $power_high \
        $ibis::grid_step]
    close $handle

    # run in the corner's folder, whose start-up loads the kit's OSDI models
    set handle [open [file join $folder_run .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nosdi $osdi"
    close $handle
    set log_path [file join $folder_run ibis_$name.log]
    set here [pwd]
    cd $folder_run
    set status [catch {exec ngspice -b -o $log_path $deck_path 2>@1} message]
    cd $here
    set text [check_log $log_path]
    if {$status} {
        error "ibis: ngspice failed at $name: $message (log $log_path)"
    }

    set rest_voltage [logged $text rest_voltage]
    set rest [list [logged $text rest_pin] [logged $text rest_supply] [logged $text rest_ground]]
    set columns {v-sweep i(vpin) i(vsupply) i(vground)}
    set ground_parts [split_currents [read_rows [file join $folder_run ground_sweep.txt] $columns] $rest]
    set power_parts [split_currents [read_rows [file join $folder_run power_sweep.txt] $columns] $rest]
    lassign [fit_termination [concat $ground_parts $power_parts]] resistance zero_voltage residual
    lassign [clamp_tables $ground_parts $power_parts $vdd $resistance $zero_voltage] \
        ground_table power_table
    lassign [capacitance [read_rows [file join $folder_run admittance.txt] \
        {frequency input_c input_g}]] c_comp spread
    return [dict create vdd $vdd temp [dict get $corner temp] rest_voltage $rest_voltage \
        resistance $resistance zero_voltage $zero_voltage residual $residual \
        c_comp $c_comp c_spread $spread ground $ground_table power $power_table \
        ground_parts $ground_parts power_parts $power_parts]
}

# Current at one table voltage
proc ibis::table_current {table voltage} {
    foreach row $table {
        if {abs([lindex $row 0] - $voltage) < 1e-6} {
            return [lindex $row 1]
        }
    }
    error "ibis: no row at $voltage V"
}

proc ibis::format_current {value} {
    return [format %.4e $value]
}

proc ibis::format_capacitance {value} {
    return [format %.2ffF [expr {$value * 1e15}]]
}

# Write the IBIS file from the three columns' measurements
proc ibis::write_file {path results package provenance} {
    variable columns
    set typ [dict get $results typ]
    set min [dict get $results min]
    set max [dict get $results max]
    set names [dict create]
    foreach {column name} $columns {
        dict set names $column $name
    }

    # C_comp goes smallest under min and largest under max, as IBIS orders it
    set capacitances [lsort -real [list [dict get $min c_comp] [dict get $max c_comp]]]
    set rest [dict get $typ rest_voltage]
    set vinl [expr {round(($rest - $ibis::vdiff / 2) * 1000) / 1000.0}]
    set vinh [expr {round(($rest + $ibis::vdiff / 2) * 1000) / 1000.0}]

    set lines {}
    lappend lines "|" "| Seaglass-rx receiver input"
    lappend lines "|" "| Generated by ibis/make_ibis.tcl. Do not edit it by hand."
    foreach line $provenance {
        lappend lines "| $line"
    }
    lappend lines "|"
    lappend lines {[IBIS Ver]      7.0}
    lappend lines "\[File Name\]     $ibis::file_name"
    lappend lines {[File Rev]      1.0}
    lappend lines "\[Date\]          [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]"
    lappend lines {[Source]        ngspice DC and AC runs of the rx_term schematic netlist with its}
    lappend lines {                grounded-gate ESD and pads, ASAP7 predictive models.}
    lappend lines {[Notes]         Pre-layout: the clamps and C_comp come from the schematic with}
    lappend lines {                its estimated wire loads, and no extracted layout.}
    lappend lines "|"
    lappend lines {[Component]     seaglass_rx}
    lappend lines {[Manufacturer]  Seaglass-rx}
    lappend lines "|"
    lappend lines "| The line's package is part of the channel model, which holds the module"
    lappend lines "| trace and the DSP package, so padp and padn carry no package of their own."
    lappend lines "| The supply's package R and L are the defaults, for vdd. C_pkg is zero"
    lappend lines [format "| because its decap is on the die (%.2f nF, and %.1f nF behind %.1f ohm)." \
        [expr {[dict get $package decap] * 1e9}] [expr {[dict get $package damped_decap] * 1e9}] \
        [dict get $package damping]]
    lappend lines {[Package]}
    lappend lines "| variable      typ          min          max"
    lappend lines [format "R_pkg         %-12s NA           NA" [format %.3f [dict get $package r]]]
    lappend lines [format "L_pkg         %-12s NA           NA" [format %.3fnH [expr {[dict get $package l] * 1e9}]]]
    lappend lines "C_pkg         0.000pF      NA           NA"
    lappend lines "|"
    lappend lines {[Pin]  signal_name  model_name       R_pin   L_pin    C_pin}
    lappend lines "1      padp         $ibis::model_name   0.000   0.000nH  0.000pF"
    lappend lines "2      padn         $ibis::model_name   0.000   0.000nH  0.000pF"
    lappend lines "3      vdd          POWER            NA      NA       NA"
    lappend lines "4      vss          GND              0.000   0.000nH  0.000pF"
    lappend lines "|"
    lappend lines "| The receiver digitises the line and its AMI model decides the symbols."
    lappend lines "| vdiff is the flash's LSB of 20 mV at the T/H output, its finest step."
    lappend lines {[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max}
    lappend lines [format "1           2        %dmV   0ns         NA          NA" \
        [expr {round($ibis::vdiff * 1000)}]]
    lappend lines "|"
    lappend lines "\[Model\]         $ibis::model_name"
    lappend lines "Model_type      Input"
    lappend lines "| Vinl and Vinh sit vdiff/2 either side of the centre tap's rest voltage."
    lappend lines [format "Vinl = %.3fV" $vinl]
    lappend lines [format "Vinh = %.3fV" $vinh]
    lappend lines "|"
    lappend lines [format "| C_comp is the mean of Im(Y)/(2 pi f) from %.1f to %.1f GHz, pin at rest," \
        [expr {$ibis::band_low / 1e9}] [expr {$ibis::band_high / 1e9}]]
    lappend lines "| 115 fF of pad a side scaled by cfac, with the ESD and wire load."
    lappend lines "| The smallest is under min and the largest under max, as IBIS orders C_comp:"
    foreach column {typ min max} {
        set result [dict get $results $column]
        lappend lines [format "|   %-7s %s" [dict get $names $column] \
            [format_capacitance [dict get $result c_comp]]]
    }
    lappend lines "| variable      typ          min          max"
    lappend lines [format "C_comp        %-12s %-12s %s" [format_capacitance [dict get $typ c_comp]] \
        [format_capacitance [lindex $capacitances 0]] [format_capacitance [lindex $capacitances 1]]]
    lappend lines "|"
    lappend lines [format "| Columns: typ %s, min %s (slow-weak), max %s (fast-strong)." \
        [dict get $names typ] [dict get $names min] [dict get $names max]]
    lappend lines "| variable             typ      min      max"
    lappend lines [format "\[Temperature Range\]  %-8s %-8s %s" [format %.1f [dict get $typ temp]] \
        [format %.1f [dict get $min temp]] [format %.1f [dict get $max temp]]]
    lappend lines [format "\[Voltage Range\]      %-8s %-8s %s" [format %.3fV [dict get $typ vdd]] \
        [format %.3fV [dict get $min vdd]] [format %.3fV [dict get $max vdd]]]
    lappend lines "|"
    lappend lines "| Each pin is swept alone from -Vdd to 2 Vdd with the other pin and the"
    lappend lines "| centre tap held by sources at the centre tap's rest voltage, as a"
    lappend lines "| differential signal leaves them, so each pin shows its 50 ohm to the"
    lappend lines "| centre tap. IBIS gives an Input no termination keyword, so the 50 ohm to"
    lappend lines "| V0 is split into its Thevenin pair, R Vdd/V0 to Vdd in the power clamp and"
    lappend lines "| R Vdd/(Vdd - V0) to ground in the ground clamp, which together draw"
    lappend lines "| (V - V0)/R at every voltage. Each ESD device's current, the change of its"
    lappend lines "| rail's current from rest, is in its own clamp."
    foreach column {typ min max} {
        set result [dict get $results $column]
        lappend lines [format "|   %-7s R %.3f ohm, V0 %.4f V, line fitted within %.1e A" \
            [dict get $names $column] [dict get $result resistance] [dict get $result zero_voltage] \
            [dict get $result residual]]
    }
    foreach {keyword key} {{GND Clamp} ground {POWER Clamp} power} {
        lappend lines "|"
        if {$key eq "power"} {
            lappend lines "| Voltages are Vdd - Vpin."
        }
        lappend lines "\[$keyword\]"
        lappend lines "| voltage    I(typ)        I(min)        I(max)"
        set typ_table [dict get $typ $key]
        set min_table [dict get $min $key]
        set max_table [dict get $max $key]
        if {[llength $typ_table] != [llength $min_table] || [llength $typ_table] != [llength $max_table]} {
            error "ibis: the $keyword columns have different lengths"
        }
        foreach typ_row $typ_table min_row $min_table max_row $max_table {
            set voltage [lindex $typ_row 0]
            if {abs($voltage - [lindex $min_row 0]) > 1e-6 || abs($voltage - [lindex $max_row 0]) > 1e-6} {
                error "ibis: the $keyword columns are on different voltages"
            }
            lappend lines [format "%-10s %-13s %-13s %s" [format %.4f $voltage] \
                [format_current [lindex $typ_row 1]] [format_current [lindex $min_row 1]] \
                [format_current [lindex $max_row 1]]]
        }
    }
    lappend lines "|"
    lappend lines "| The AMI receiver, built from the C++ model, holds the front end."
    lappend lines {[Algorithmic Model]}
    lappend lines "Executable  Linux_gcc_64  $ibis::ami_library  $ibis::ami_parameters"
    lappend lines {[End Algorithmic Model]}
    lappend lines "|"
    lappend lines {[End]}

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Simulate the columns and write the file; return the measurements by column
proc ibis::generate {args} {
    variable columns
    set options [dict create -netlist {} -models {} -osdi {} -limits {} -package {} -work {} \
        -out {} -provenance {}]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "ibis: unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {-netlist -models -osdi -limits -package -work -out} {
        if {[dict get $options $name] eq ""} {
            error "ibis: $name is required"
        }
    }
    set work [file normalize [dict get $options -work]]
    set netlist_path [file normalize [dict get $options -netlist]]
    set osdi [file normalize [dict get $options -osdi]]
    if {![file readable $osdi]} {
        error "ibis: missing OSDI model library $osdi"
    }
    file mkdir $work

    # probe copy of the cell
    set probe_path [file join $work rx_term_probe.spice]
    set handle [open $probe_path w]
    puts $handle [probe_cell [read_text $netlist_path]]
    close $handle

    # simulate each column's corner
    set corners [read_corners [dict get $options -limits] [dict values $columns]]
    set results [dict create]
    foreach {column name} $columns {
        puts "ibis: simulating $name for the $column column"
        dict set results $column [run_corner $work $name [dict get $corners $name] \
            [dict get $options -models] $osdi $probe_path $netlist_path]
    }
    set package [read_package [dict get $options -package]]
    write_file [dict get $options -out] $results $package [dict get $options -provenance]
    return $results
}

# From the command line, outside signoff: tclsh ibis/make_ibis.tcl -netlist CELLS -models FOLDER ...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ibis::generate {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
