# RTL trim decoder patterns

namespace eval trim_decoder {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# check one code pair
proc trim_decoder::check_pair {pair} {
    if {[llength $pair] != 2} {
        error "trim pair {$pair} does not hold an offset and a gain code"
    }
    lassign $pair offset gain
    if {![string is integer -strict $offset] || $offset < -32 || $offset > 31} {
        error "offset code {$offset} is outside -32..31"
    }
    if {![string is integer -strict $gain] || $gain < 0 || $gain > 127} {
        error "gain code {$gain} is outside 0..127"
    }
    return "[expr {$offset}],[expr {$gain}]"
}

# read the program's output into a dict from "ofs,gain" to 38 lines
proc trim_decoder::parse {output pairs} {
    set wanted {}
    foreach pair $pairs {
        dict set wanted [check_pair $pair] 1
    }
    set patterns {}
    foreach row [split $output \n] {
        if {![string match "trim *" $row]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 41} {
            error "trim decoder row has [llength $fields] fields, not 41: $row"
        }
        set key [check_pair [lrange $fields 1 2]]
        set lines [lrange $fields 3 end]
        foreach line $lines {
            if {$line ne "0" && $line ne "1"} {
                error "trim decoder row holds a line that is not 0 or 1: $row"
            }
        }
        if {![dict exists $wanted $key]} {
            error "trim decoder printed a pair that was not asked for: $key"
        }
        if {[dict exists $patterns $key]} {
            error "trim decoder printed the pair $key twice"
        }
        dict set patterns $key $lines
    }
    if {[dict size $patterns] != [dict size $wanted]} {
        error "trim decoder printed [dict size $patterns] of [dict size $wanted] pairs"
    }
    return $patterns
}

# compile the decoder, run it on the pairs and return the patterns
proc trim_decoder::patterns {pairs {folder ""}} {
    variable root
    if {[llength $pairs] == 0} {
        error "no trim pairs given"
    }
    set unique {}
    foreach pair $pairs {
        set key [check_pair $pair]
        if {[lsearch -exact $unique $key] < 0} {
            lappend unique $key
        }
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    # work in a folder of its own under the run folder
    if {$folder eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set folder [file join $::env(SIGNOFF_DIR) trim_decoder]
        } else {
            set folder [file join [pwd] trim_decoder]
        }
    }
    file mkdir $folder
    file delete [file join $folder trim_patterns.vvp]

    set pairs_file [file join $folder pairs.txt]
    set channel [open $pairs_file w]
    foreach key $unique {
        puts $channel [string map {, " "} $key]
    }
    close $channel

    # compile and run
    set program [file join $folder trim_patterns.vvp]
    set sources [list [file join $root rtl rx_trim_decoder.sv] [file join $root tb trim_patterns.sv]]
    if {[catch {exec iverilog -g2012 -o $program -s trim_patterns {*}$sources 2>@1} message]} {
        error "iverilog failed on the trim decoder: $message"
    }
    if {[catch {exec vvp -n $program +pairs=$pairs_file 2>@1} output]} {
        error "trim decoder run failed: $output"
    }
    if {![regexp {trim_patterns: (\d+) pairs} $output -> count] || $count != [llength $unique]} {
        error "trim decoder run did not finish its [llength $unique] pairs"
    }
    return [parse $output [lmap key $unique {split $key ,}]]
}
