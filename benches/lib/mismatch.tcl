# Device mismatch by instance path

namespace eval mismatch {
    variable seeds {alder birch cedar elm maple oak rowan spruce yew aspen
        acacia quince hemlock ebony rosewood tamarind}

    # sigma of one fin: 1.0 mV um over its 70.5 nm by 20 nm
    variable pelgrom_fin 0.027
    variable mask 0xFFFFFFFFFFFFFFFF
}

proc mismatch::check_seed {seed} {
    variable seeds
    if {$seed ni $seeds} {
        error "mismatch: unknown seed '$seed' (named seeds: [join $seeds {, }])"
    }
}

# Threshold sigma of one device, volts
proc mismatch::sigma {nfin nf m} {
    variable pelgrom_fin
    foreach value [list $nfin $nf $m] {
        if {![string is double -strict $value] || $value <= 0} {
            error "mismatch: device size '$nfin $nf $m' is not a positive number"
        }
    }
    return [expr {$pelgrom_fin / sqrt(double($nfin) * $nf * $m)}]
}

# FNV-1a over the bytes of a string
proc mismatch::fnv1a {text} {
    variable mask
    set hash 0xCBF29CE484222325
    binary scan [encoding convertto utf-8 $text] cu* bytes
    foreach byte $bytes {
        set hash [expr {(($hash ^ $byte) * 0x100000001B3) & $mask}]
    }
    return $hash
}

# one splitmix64 step: returns the new state and the output
proc mismatch::splitmix {state} {
    variable mask
    set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [list $state [expr {$z ^ ($z >> 31)}]]
}

# Standard normal value for a key, by Box-Muller on two hashed uniforms
proc mismatch::normal {key} {
    set state [fnv1a $key]
    lassign [splitmix $state] state first
    lassign [splitmix $state] state second

    # keep the first uniform in (0, 1] so the logarithm stays finite
    set u1 [expr {(($first >> 11) + 1) / 9007199254740992.0}]
    set u2 [expr {($second >> 11) / 9007199254740992.0}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

# Rise of |Vth| for the device at a logical path, volts
proc mismatch::offset {seed path nfin nf m} {
    check_seed $seed
    return [expr {[sigma $nfin $nf $m] * [normal "$seed:[string tolower $path]"]}]
}

# Read SPICE files into subckt definitions: name -> ports, parameters, body lines
proc mismatch::read_subckts {files} {
    set subckts [dict create]
    foreach file $files {
        if {![file readable $file]} {
            error "mismatch: cannot read netlist $file"
        }
        set handle [open $file r]
        set raw [split [read $handle] \n]
        close $handle

        # join continuations and drop comments
        set lines {}
        set numbers {}
        set number 0
        foreach line $raw {
            incr number
            regsub {\s+[$;].*$} $line {} line
            set line [string trimright $line]
            if {[string trim $line] eq "" || [string match {\**} [string trimleft $line]]} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} {
                    error "mismatch: $file:$number: continuation with nothing to continue"
                }
                lset lines end "[lindex $lines end] [string range $line 1 end]"
                continue
            }
            lappend lines $line
            lappend numbers $number
        }

        # collect each definition
        set current {}
        foreach line $lines number $numbers {
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt"} {
                if {$current ne ""} {
                    error "mismatch: $file:$number: subckt inside subckt $current"
                }
                if {[llength $words] < 2} {
                    error "mismatch: $file:$number: subckt without a name"
                }
                set current [string tolower [lindex $words 1]]
                if {[dict exists $subckts $current]} {
                    error "mismatch: $file:$number: subckt $current defined twice"
                }
                set ports {}
                set parameters {}
                foreach word [lrange $words 2 end] {
                    if {[string tolower $word] eq "params:"} {
                        continue
                    }
                    if {[string first = $word] >= 0} {
                        lappend parameters $word
                    } else {
                        lappend ports $word
                    }
                }
                set body {}
                set where "$file:$number"
            } elseif {$keyword eq ".ends"} {
                if {$current eq ""} {
                    error "mismatch: $file:$number: .ends without .subckt"
                }
                dict set subckts $current [dict create ports $ports parameters $parameters \
                    body $body where $where]
                set current {}
            } elseif {$current ne ""} {
                lappend body [list $number $line]
            }
        }
        if {$current ne ""} {
            error "mismatch: $file: subckt $current has no .ends"
        }
    }
    return $subckts
}

# Split an instance line into name, nodes, subckt and parameters
proc mismatch::parse_instance {line where} {
    set words [regexp -all -inline {\S+} $line]
    set parameters {}
    while {[llength $words] > 0 && [string first = [lindex $words end]] >= 0} {
        set parameters [linsert $parameters 0 [lindex $words end]]
        set words [lrange $words 0 end-1]
    }
    if {[llength $words] < 3} {
        error "mismatch: $where: instance line is garbled: $line"
    }
    foreach parameter $parameters {
        if {[string tolower [lindex [split $parameter =] 0]] eq "m"} {
            error "mismatch: $where: subckt multiplier is not supported: $line"
        }
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [string tolower [lindex $words end]] $parameters]
}

# Size of a transistor line: nfin, nf and m
proc mismatch::device_size {line where} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "mismatch: $where: transistor line is garbled: $line"
    }
    set size [dict create nf 1 m 1]
    foreach word [lrange $words 5 end] {
        if {![regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
            continue
        }
        set key [string tolower $key]
        if {$key eq "delvtrand"} {
            error "mismatch: $where: transistor already has delvtrand: $line"
        }
        if {$key in {nfin nf m}} {
            if {![string is double -strict $value] || $value <= 0} {
                error "mismatch: $where: $key '$value' is not a positive number: $line"
            }
            dict set size $key $value
        }
    }
    if {![dict exists $size nfin]} {
        error "mismatch: $where: transistor has no nfin: $line"
    }
    return [list [dict get $size nfin] [dict get $size nf] [dict get $size m]]
}

proc mismatch::unique_name {subckt seed path} {
    if {$path eq ""} {
        return "${subckt}__$seed"
    }
    return "${subckt}__${seed}__[string map {. _ \[ _ \] {}} $path]"
}

# Copy one subckt for one instance path, then everything below it
proc mismatch::copy {subckt path seed state_name} {
    upvar 1 $state_name state
    set subckts [dict get $state subckts]
    set definition [dict get $subckts $subckt]
    set name [unique_name $subckt $seed $path]

    # place a replica of a device set on the copy already made for its path
    if {[dict exists $state paths $path]} {
        if {[dict get $state paths $path] ne $subckt} {
            error "mismatch: path '$path' stands for both [dict get $state paths $path] and $subckt"
        }
        return $name
    }
    if {[dict exists $state names $name]} {
        error "mismatch: paths '[dict get $state names $name]' and '$path' give one copy name"
    }
    dict set state paths $path $subckt
    dict set state names $name $path

    set text ".subckt $name [join [dict get $definition ports]]"
    if {[llength [dict get $definition parameters]] > 0} {
        append text " params: [join [dict get $definition parameters]]"
    }
    append text "\n"
    foreach entry [dict get $definition body] {
        lassign $entry number line
        set where "[dict get $definition where] (line $number)"
        set instance [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        set child [expr {$path eq "" ? $instance : "$path.$instance"}]
        switch -- [string index $instance 0] {
            n - m {
                lassign [device_size $line $where] nfin nf m
                set value [offset $seed $child $nfin $nf $m]
                dict lappend state devices [list $child $nfin $nf $m $value]

                # the kit's BSIM-CMG lowers |Vth| by delvtrand for both types, so pass the rise negated
                append text "$line delvtrand=[format %.6e [expr {-$value}]]\n"
            }
            x {
                append text "[instance_line $line $child $seed $where state]\n"
            }
            default {
                append text "$line\n"
            }
        }
    }
    append text ".ends $name\n"
    dict append state text $text
    return $name
}

# Rewrite one instance line to the copy for its path
proc mismatch::instance_line {line path seed where state_name} {
    upvar 1 $state_name state
    lassign [parse_instance $line $where] instance nodes subckt parameters
    if {![dict exists $state subckts $subckt]} {
        error "mismatch: $where: missing subckt $subckt for $instance"
    }
    set ports [dict get $state subckts $subckt ports]
    if {[llength $nodes] != [llength $ports]} {
        error "mismatch: $where: $instance has [llength $nodes] nodes, subckt $subckt has [llength $ports] ports"
    }
    set name [copy $subckt $path $seed state]
    return [join [concat $instance $nodes $name $parameters]]
}

# Walk the deck's top instances; returns a dict of definitions, top lines and devices
proc mismatch::expand {files tops seed} {
    check_seed $seed
    set state [dict create subckts [read_subckts $files] names {} paths {} text "" devices {}]
    set lines {}
    foreach {line path} $tops {
        set joined [string map {"\n+" " "} [string trim $line]]
        lappend lines [instance_line $joined [string tolower $path] $seed "top instance" state]
    }
    return [dict create definitions [dict get $state text] tops [join $lines \n] \
        devices [dict get $state devices]]
}

# Netlist text for a deck: every subckt reached, copied once per instance path with
# each transistor's delvtrand, then the rewritten top lines.
# tops is a list of instance line and logical path pairs, e.g. {"xlane ... rx_lane" ""}.
# Two top instances may stand for one path (a replica or a load); they share its copy.
proc mismatch::uniquify {files tops seed} {
    set result [expand $files $tops $seed]
    return [list [dict get $result definitions] [dict get $result tops]]
}

# Give the named top instances of a whole deck their mismatch.
# paths maps instance name to logical path, e.g. {xctle xctle xhold2 xadc2.xhold}.
proc mismatch::apply {deck files paths seed} {
    set lines [split $deck \n]
    set wanted [dict create]
    dict for {instance path} $paths {
        dict set wanted [string tolower $instance] $path
    }

    # gather each instance with its continuation lines
    set spans {}
    set tops {}
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set instance [string tolower [lindex [regexp -inline {\S+} [lindex $lines $i]] 0]]
        if {![dict exists $wanted $instance]} {
            continue
        }
        set last $i
        set joined [lindex $lines $i]
        while {$last + 1 < $count && [string index [lindex $lines [expr {$last + 1}]] 0] eq "+"} {
            incr last
            append joined " [string range [lindex $lines $last] 1 end]"
        }
        lappend spans $i $last
        lappend tops $joined [dict get $wanted $instance]
        dict unset wanted $instance
        set i $last
    }
    if {[dict size $wanted] > 0} {
        error "mismatch: deck has no instance [join [dict keys $wanted] {, }]"
    }

    # replace them, definitions ahead of the first
    set result [expand $files $tops $seed]
    set rewritten [split [dict get $result tops] \n]
    set output [lrange $lines 0 [expr {[lindex $spans 0] - 1}]]
    lappend output [string trimright [dict get $result definitions] \n]
    set next [lindex $spans 0]
    foreach {first last} $spans line $rewritten {
        lappend output {*}[lrange $lines $next [expr {$first - 1}]] $line
        set next [expr {$last + 1}]
    }
    lappend output {*}[lrange $lines $next end]
    return [join $output \n]
}
