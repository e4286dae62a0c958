# Reference ladder schematic

set schematic [file join [file dirname [file normalize [info script]]] rx_ref_ladder.sch]

# string and loop
set segment_resistance 200
set tap_capacitance 500f
set sense_resistance 2.5k
set miller_capacitance 1p
set tail_fins 64
set tail_degeneration 50k
set loop_pair_fins 256
set loop_mirror_fins 128
set loop_degeneration 130k
set bottom_sink_fins 128

# NMOS unit, 0.25 uA at 100 mV drop
set nmos_unit_fins 4
set nmos_degeneration 400k

# gain unit, 0.15 uA at 100 mV drop
set gain_unit_fins 32
set gain_degeneration 666.7k
set gain_bias_resistance 33.3k
set gain_fixed_fins 8360
set gain_fixed_units 269.33
set gain_switch_fins 2

# offset unit, 0.25 uA at 150 mV drop
set offset_unit_fins 16
set offset_degeneration 600k
set offset_switch_fins 4

# drawing grid
set column_pitch 340
set row_pitch 200

set devices {}
set groups {}
set device_counts {M 0 R 0 C 0}

# Device list

proc add_device {group kind pins note attributes} {
    global devices device_counts
    set prefix [dict get {n M p M r R c C} $kind]
    dict incr device_counts $prefix
    set name $prefix[dict get $device_counts $prefix]
    lappend devices [dict create group $group kind $kind name $name \
        attributes $attributes pins $pins note $note]
    return $name
}

proc nmos {group drain gate source args} {
    set settings [dict merge {model nmos_rvt nfin 2 nf 1 m 1 note {}} $args]
    add_device $group n [list d $drain g $gate s $source b vss] \
        [dict get $settings note] [dict remove $settings note]
}

proc pmos {group drain gate source args} {
    set settings [dict merge {model pmos_rvt nfin 2 nf 1 m 1 note {}} $args]
    add_device $group p [list d $drain g $gate s $source b vdd] \
        [dict get $settings note] [dict remove $settings note]
}

proc resistor {group plus minus value {note {}}} {
    add_device $group r [list P $plus M $minus] $note [list value $value]
}

proc capacitor {group plus minus value {note {}}} {
    add_device $group c [list p $plus m $minus] $note [list value $value]
}

# split a fin count into nfin=4 fingers where it divides
proc fins {total} {
    if {$total % 4 == 0} {
        return [list nfin 4 nf [expr {$total / 4}]]
    }
    return [list nfin 1 nf $total]
}

proc units_note {count} {
    if {$count > 1} {
        return "$count units"
    }
    return "$count unit"
}

# Bias

set group bias
dict set groups $group {Bias
    {ibias diode with 100 mV of degeneration, every source is a ratio of it}}

# ibias diode, 20 uA in 80 units
nmos $group ibias ibias ibias_source {*}[fins [expr {80 * $nmos_unit_fins}]] \
    note {80 units of 0.25 uA, 4 fins each}
resistor $group ibias_source vss $nmos_degeneration*rfac/80

# offset bias, 2 uA
nmos $group offset_bias ibias offset_bias_sink {*}[fins [expr {8 * $nmos_unit_fins}]] note {2 uA}
resistor $group offset_bias_sink vss $nmos_degeneration*rfac/8
pmos $group offset_bias offset_bias offset_bias_source \
    {*}[fins [expr {8 * $offset_unit_fins}]] note {8 offset units, 150 mV drop}
resistor $group vdd offset_bias_source $offset_degeneration*rfac/8

# gain bias, 3 uA
nmos $group gain_bias_drain ibias gain_bias_sink {*}[fins [expr {12 * $nmos_unit_fins}]] note {3 uA}
resistor $group gain_bias gain_bias_drain $gain_bias_resistance*rfac \
    {drops 100 mV so the mirror drain sits near the ibias diode}
resistor $group gain_bias_sink vss $nmos_degeneration*rfac/12
pmos $group gain_bias gain_bias gain_bias_source \
    {*}[fins [expr {20 * $gain_unit_fins}]] note {20 gain units, 100 mV drop}
resistor $group vdd gain_bias_source $gain_degeneration*rfac/20

# loop tail bias, 2 uA
nmos $group ota_bias ibias ota_bias_sink {*}[fins [expr {8 * $nmos_unit_fins}]] note {2 uA}
resistor $group ota_bias_sink vss $nmos_degeneration*rfac/8
pmos $group ota_bias ota_bias ota_bias_source {*}[fins $tail_fins] \
    note {tail reference, 100 mV drop}
resistor $group vdd ota_bias_source $tail_degeneration*rfac

# Strings

# name a string node counted from the bottom
proc string_node {side k} {
    if {$k == 0} {
        return ${side}_bottom
    }
    if {$k == 16} {
        return ${side}_top
    }
    if {$side eq "p"} {
        return refp$k
    }
    return refn[expr {16 - $k}]
}

foreach side {p n} {
    set side_title [string toupper $side]
    set middle [string_node $side 8]
    set sense ${side}_sense

    # resistor string
    set group ${side}_string
    dict set groups $group [list "$side_title string" \
        {16 x 200 ohm at 50 uA, 10 mV a segment, 500 fF on every tap}]
    for {set k 0} {$k < 16} {incr k} {
        resistor $group [string_node $side [expr {$k + 1}]] [string_node $side $k] \
            $segment_resistance*rfac
    }
    for {set k 1} {$k < 16} {incr k} {
        set note [expr {$k == 1 ? {500 fF, a 1.4 fC kick moves the tap 2.7 mV} : {}}]
        capacitor $group [string_node $side $k] vss $tap_capacitance*cfac $note
    }
    resistor $group $middle $sense $sense_resistance*rfac {0.625 mV per 0.25 uA unit}

    # midpoint loop
    set group ${side}_loop
    dict set groups $group [list "$side_title midpoint loop" \
        {holds the sense node at vcm by steering the bottom sink, no current from vcm}]
    pmos $group ${side}_tail ota_bias ${side}_tail_source {*}[fins $tail_fins] \
        note {2 uA, degenerated so the load drop holds}
    resistor $group vdd ${side}_tail_source $tail_degeneration*rfac
    pmos $group ${side}_mirror $sense ${side}_tail model pmos_lvt {*}[fins $loop_pair_fins] \
        note {256 fins, 2.4 mV sigma per device}
    pmos $group ${side}_drive vcm ${side}_tail model pmos_lvt {*}[fins $loop_pair_fins]
    nmos $group ${side}_mirror ${side}_mirror ${side}_mirror_source model nmos_slvt \
        {*}[fins $loop_mirror_fins] note {130 mV drop matches the sink gate}
    resistor $group ${side}_mirror_source vss $loop_degeneration*rfac
    nmos $group ${side}_drive ${side}_mirror ${side}_drive_source model nmos_slvt \
        {*}[fins $loop_mirror_fins]
    resistor $group ${side}_drive_source vss $loop_degeneration*rfac
    nmos $group ${side}_bottom ${side}_drive vss model nmos_lvt {*}[fins $bottom_sink_fins] \
        note {128 fins, 0.13 V of headroom at 60 uA}
    capacitor $group ${side}_drive ${side}_bottom $miller_capacitance*cfac \
        {1 pF, about 60 deg with 7.5 pF of taps}

    # gain DAC as the top source
    set group ${side}_gain
    dict set groups $group [list "$side_title gain DAC" \
        {0.15 uA units of 32 fins, 100 mV degeneration, 0.3 % a unit}]
    pmos $group ${side}_top gain_bias ${side}_fixed_source {*}[fins $gain_fixed_fins] \
        note {fixed 80.8 %, 3 % under 269.33 units to centre the simulated step}
    resistor $group vdd ${side}_fixed_source $gain_degeneration*rfac/$gain_fixed_units
    for {set j 1} {$j <= 15} {incr j} {
        set source ${side}_gain_unit${j}_source
        set drain ${side}_gain_unit${j}_drain
        resistor $group vdd $source $gain_degeneration*rfac/8
        pmos $group $drain gain_bias $source {*}[fins [expr {8 * $gain_unit_fins}]] \
            note [expr {$j == 1 ? {8 units} : {}}]
        pmos $group ${side}_top gain_therm${j}_bar $drain model pmos_slvt nfin $gain_switch_fins
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        set weight [expr {1 << $bit}]
        set source ${side}_gain_bit${bit}_source
        set drain ${side}_gain_bit${bit}_drain
        resistor $group vdd $source $gain_degeneration*rfac/$weight
        pmos $group $drain gain_bias $source {*}[fins [expr {$weight * $gain_unit_fins}]] \
            note [units_note $weight]
        pmos $group ${side}_top gain${bit}_bar $drain model pmos_slvt nfin $gain_switch_fins
    }

    # offset DAC steered between midpoint and sense node
    set group ${side}_offset
    dict set groups $group [list "$side_title offset DAC" \
        {0.25 uA units of 16 fins, 150 mV degeneration, steered between midpoint and sense node}]
    if {$side eq "p"} {
        lassign [list $middle $sense] on_node off_node
    } else {
        lassign [list $sense $middle] on_node off_node
    }
    set cells {}
    for {set j 1} {$j <= 7} {incr j} {
        lappend cells [list unit$j 8 offset_therm$j offset_therm${j}_bar]
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend cells [list bit$bit [expr {1 << $bit}] ofs$bit ofs${bit}_bar]
    }
    foreach cell $cells {
        lassign $cell tag weight select select_bar
        set source ${side}_offset_${tag}_source
        set drain ${side}_offset_${tag}_drain
        resistor $group vdd $source $offset_degeneration*rfac/$weight
        set note [expr {$tag in {unit1 bit0 bit1 bit2} ? [units_note $weight] : {}}]
        pmos $group $drain offset_bias $source {*}[fins [expr {$weight * $offset_unit_fins}]] \
            note $note
        pmos $group $on_node $select_bar $drain model pmos_slvt nfin $offset_switch_fins
        pmos $group $off_node $select $drain model pmos_slvt nfin $offset_switch_fins
    }

    # fixed sinks of 32 and 31 units zero the code 0 shift
    nmos $group $on_node ibias ${side}_sink32_source {*}[fins [expr {32 * $nmos_unit_fins}]] \
        note {32 units, centres code 0}
    resistor $group ${side}_sink32_source vss $nmos_degeneration*rfac/32
    nmos $group $off_node ibias ${side}_sink31_source {*}[fins [expr {31 * $nmos_unit_fins}]] \
        note {31 units}
    resistor $group ${side}_sink31_source vss $nmos_degeneration*rfac/31
}

# Decoders

proc inverter {group input output} {
    pmos $group $output $input vdd
    nmos $group $output $input vss
}

# transmission gate, on when on_high is 1 and on_low is 0
proc pass_gate {group a b on_high on_low} {
    nmos $group $a $on_high $b
    pmos $group $a $on_low $b
}

# active-low thermometer from pass-gate multiplexers, bits msb first
proc thermometer_bar {group bits bars name} {
    if {[llength $bits] == 1} {
        return [list [lindex $bars 0]]
    }
    set lower [thermometer_bar $group [lrange $bits 1 end] [lrange $bars 1 end] \
        ${name}_[expr {[llength $bits] - 1}]bit]
    set bit [lindex $bits 0]
    set bit_bar [lindex $bars 0]
    set outputs {}

    # lower half forced low while the top bit is high
    set j 0
    foreach line $lower {
        set output ${name}_therm[incr j]_bar
        nmos $group $output $bit vss
        pass_gate $group $output $line $bit_bar $bit
        lappend outputs $output
    }
    lappend outputs $bit_bar

    # upper half forced high while the top bit is low
    set j [expr {[llength $lower] + 1}]
    foreach line $lower {
        set output ${name}_therm[incr j]_bar
        pmos $group $output $bit vdd
        pass_gate $group $output $line $bit $bit_bar
        lappend outputs $output
    }
    return $outputs
}

set group gain_decoder
dict set groups $group {{Gain decoder} {gain6..gain3 to 15 active-low thermometer lines}}
for {set bit 0} {$bit < 7} {incr bit} {
    inverter $group gain$bit gain${bit}_bar
}
thermometer_bar $group {gain6 gain5 gain4 gain3} {gain6_bar gain5_bar gain4_bar gain3_bar} gain

set group offset_decoder
dict set groups $group {{Offset decoder} {offset binary, ofs5 inverted, ofs5..ofs3 to 7 lines}}
for {set bit 0} {$bit < 6} {incr bit} {
    inverter $group ofs$bit ofs${bit}_bar
}
set offset_lines [thermometer_bar $group {ofs5_bar ofs4 ofs3} {ofs5 ofs4_bar ofs3_bar} offset]
set j 0
foreach line $offset_lines {
    if {[incr j] != 4} {
        inverter $group $line offset_therm$j
    }
}

# Middle thermometer lines

# Tie each middle thermometer line to its decoder input. It is the top bit itself
# and has no gate of its own.
set aliases {gain_therm8_bar gain6_bar offset_therm4_bar ofs5 offset_therm4 ofs5_bar}
set renamed {}
foreach device $devices {
    set pins {}
    dict for {pin net} [dict get $device pins] {
        if {[dict exists $aliases $net]} {
            set net [dict get $aliases $net]
        }
        dict set pins $pin $net
    }
    lappend renamed [dict replace $device pins $pins]
}
set devices $renamed

# Wire loads

set nets {}
foreach device $devices {
    foreach net [dict values [dict get $device pins]] {
        if {$net ni {vdd vss}} {
            lappend nets $net
        }
    }
}
set nets [lsort -unique $nets]

set group wire
dict set groups $group {{Wire loads} {0.15 fF on every net}}
foreach net $nets {
    capacitor $group $net vss 0.15f*cfac
}

# Schematic

set lines {
    {v {xschem version=3.4.6 file_version=1.2}}
    {G {}} {K {}} {V {}} {S {}} {E {}}
}

# place ports in subcircuit order
set ports {}
for {set k 1} {$k <= 15} {incr k} {
    lappend ports refp$k
}
for {set k 1} {$k <= 15} {incr k} {
    lappend ports refn$k
}
lappend ports vcm
for {set bit 0} {$bit < 6} {incr bit} {
    lappend ports ofs$bit
}
for {set bit 0} {$bit < 7} {incr bit} {
    lappend ports gain$bit
}
lappend ports ibias vdd vss

set index 0
foreach port $ports {
    if {[string match ref* $port]} {
        set symbol opin.sym
    } elseif {$port in {vdd vss}} {
        set symbol iopin.sym
    } else {
        set symbol ipin.sym
    }
    set y [expr {-400 + 20 * $index}]
    incr index
    lappend lines "C {$symbol} -600 $y 0 0 {name=p$index lab=$port}"
}
lappend lines {T {Ports} -640 -460 0 0 0.6 0.6 {}}
lappend lines {T {Generated by xschem/generate_rx_ref_ladder.tcl, change it there} -640 -425 0 0 0.3 0.3 {}}

# place groups with labels on every pin
set symbols {n nfet.sym p pfet.sym r res.sym c capa.sym}
set pin_offsets {
    n {d {20 -30} g {-20 0} s {20 30} b {20 0}}
    p {d {20 30} g {-20 0} s {20 -30} b {20 0}}
    r {P {0 -30} M {0 30}}
    c {p {0 -30} m {0 30}}
}
set layout {
    bias {0 -520 8}
    p_string {0 0 16}
    p_loop {0 600 8}
    p_gain {0 1000 19}
    p_offset {0 1800 16}
    n_string {7000 0 16}
    n_loop {7000 600 8}
    n_gain {7000 1000 19}
    n_offset {7000 1800 16}
    gain_decoder {0 2700 24}
    offset_decoder {0 3800 24}
    wire {0 4600 30}
}

set label 0
dict for {group place} $layout {
    lassign $place x0 y0 columns
    lassign [dict get $groups $group] title note
    lappend lines "T {$title} [expr {$x0 - 40}] [expr {$y0 - 130}] 0 0 0.6 0.6 {}"
    lappend lines "T {$note} [expr {$x0 - 40}] [expr {$y0 - 95}] 0 0 0.3 0.3 {}"

    set index 0
    foreach device $devices {
        if {[dict get $device group] ne $group} {
            continue
        }
        set kind [dict get $device kind]
        set attributes [dict get $device attributes]
        set x [expr {$x0 + ($index % $columns) * $column_pitch}]
        set y [expr {$y0 + ($index / $columns) * $row_pitch}]
        incr index

        set text "name=[dict get $device name]"
        if {$kind in {n p}} {
            foreach key {model nfin nf m} {
                append text " $key=[dict get $attributes $key]"
            }
        } else {
            append text " value=\"\\{[dict get $attributes value]\\}\" m=1"
        }
        lappend lines "C {[dict get $symbols $kind]} $x $y 0 0 {$text}"

        dict for {pin offset} [dict get $pin_offsets $kind] {
            lassign $offset dx dy
            set flip [expr {$dx > 0 || $kind in {r c}}]
            set net [dict get $device pins $pin]
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip\
                {name=l[incr label] lab=$net}"
        }
        if {[dict get $device note] ne ""} {
            lappend lines "T {[dict get $device note]} [expr {$x - 30}] [expr {$y + 45}] 0 0 0.2 0.2 {}"
        }
    }
}

set channel [open $schematic w]
fconfigure $channel -translation lf -encoding utf-8
puts $channel [join $lines \n]
close $channel

# report totals
set totals {n 0 p 0 r 0 c 0}
foreach device $devices {
    dict incr totals [dict get $device kind]
}
puts [format "rx_ref_ladder: %d transistors, %d resistors, %d capacitors, %d nets, wrote %s" \
    [expr {[dict get $totals n] + [dict get $totals p]}] [dict get $totals r] \
    [dict get $totals c] [llength $nets] $schematic]
