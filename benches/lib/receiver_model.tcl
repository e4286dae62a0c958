# Receiver model runs

namespace eval receiver_model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # the lane's and the model's named mismatch seed
    variable seed alder

    variable code_keys {peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3
        c_pre c_main c_post h phase_ps}

    # named mismatch seeds other than the lane's: those of the model_samples bench, whose row is
    # the convergence, and those of the gain_samples bench, whose row is the gain mismatch
    variable mismatch_samples {birch cedar elm maple oak rowan spruce yew aspen}
    variable gain_samples {acacia quince hemlock ebony rosewood tamarind}

    # noise seeds of the model bench's trainings, the lane's seed first
    variable noise_seeds {alder birch cherry hawthorn juniper linden poplar willow}

    # symbols of each training from the start bit, and run on after the first seed's training
    # to watch the trims
    variable training_symbols 262144
    variable hold_symbols 1000000

    variable training_figures {lock_symbols offset_residual_mv gain_mismatch_pct}

    # the RTL trainer that make builds
    variable trainer [file join $root build verilator rx_trainer]
}
source [file join $receiver_model::root benches lib training_trace.tcl]

proc receiver_model::program {} {
    variable root
    set path [file join $root model rx_model]
    if {![file executable $path]} {
        error "receiver_model: $path is not built (make model)"
    }
    return $path
}

# name = number lines of a run, as a dict
proc receiver_model::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "receiver_model: $name = $value is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc receiver_model::require {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "receiver_model: $source printed no $name"
        }
    }
}

# Codes from a train run's figures, keyed as the lane uses them
proc receiver_model::codes_of {figures source} {
    set names {code_peak code_c_pre code_c_main code_c_post code_h code_phase_ps}
    foreach k {0 1 2 3} {
        lappend names code_offset_$k code_gain_$k
    }
    require $figures $names $source
    set codes [dict create]
    dict set codes peak [dict get $figures code_peak]
    foreach k {0 1 2 3} {
        dict set codes offset$k [dict get $figures code_offset_$k]
        dict set codes gain$k [dict get $figures code_gain_$k]
    }
    foreach key {c_pre c_main c_post h} {
        dict set codes $key [dict get $figures code_$key]
    }
    dict set codes phase_ps [dict get $figures code_phase_ps]
    foreach key [dict keys $codes] {
        if {$key ne "phase_ps" && ![string is integer -strict [dict get $codes $key]]} {
            error "receiver_model: code $key = [dict get $codes $key] in $source is not a whole number"
        }
    }
    return $codes
}

# Run a program, log its output beside the results, fail on a non-zero exit
proc receiver_model::run {log command} {
    set status [catch {exec {*}$command 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "receiver_model: [file tail [lindex $command 0]] failed: $output"
    }
    return $output
}

# The RTL trainer, with no fallback to the bit-true copy
proc receiver_model::trainer {} {
    variable trainer
    if {![file executable $trainer]} {
        error "receiver_model: the RTL trainer $trainer is not built (make trainer)"
    }
    return $trainer
}

# Train the RTL on the model from the untrimmed state, with every word checked against the
# bit-true copy in the same run
proc receiver_model::train {params trace} {
    set folder [file dirname $params]
    set codes_path [file join $folder codes.txt]
    set output [run $codes_path [list [trainer] $params --seed $receiver_model::seed --trace $trace]]
    foreach line [split $output \n] {
        if {[string match "rx_trainer:*" $line]} {
            puts "trainer: [string range $line 12 end]"
        }
    }
    set figures [figures $output]
    set names {lock_symbols offset_residual_mv gain_mismatch_pct words_compared words_differing}
    require $figures $names "rx_trainer"
    if {[dict get $figures words_compared] < 1} {
        error "receiver_model: rx_trainer compared no word with the bit-true copy"
    }
    if {[dict get $figures words_differing] != 0} {
        error "receiver_model: [dict get $figures words_differing] RTL words differ from the bit-true copy"
    }
    puts "trainer: [dict get $figures words_compared] words compared with the bit-true copy, none differ"
    set result [dict create codes [codes_of $figures $codes_path] codes_path $codes_path]
    foreach name $names {
        dict set result $name [dict get $figures $name]
    }
    return $result
}

# Read a codes file written by a train run
proc receiver_model::read_codes {path} {
    if {![file readable $path]} {
        error "receiver_model: no codes file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [codes_of [figures $text] $path]
}

# One record of the parameter file, as a list of its fields
proc receiver_model::parameter {params name} {
    set handle [open $params r]
    set found {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq $name} {
            set found [lrange $line 1 end]
        }
    }
    close $handle
    if {$found eq {}} {
        error "receiver_model: no $name in $params"
    }
    return $found
}

# The lane's cursor time: the model's sampling time in the pulse record, less the pulse's
# start and the delay from the bench phase to the sample, so the bench phase falls that long
# after a symbol starts
proc receiver_model::cursor_time {params codes} {
    set start [parameter $params pulse_start]
    set delay [parameter $params clock_delay]
    return [expr {[dict get $codes phase_ps] * 1e-12 - $start - $delay}]
}

# Peak-distortion margin, the worst over the codes files, and the noise factor at which the
# worst eye closes at the worst codes
proc receiver_model::budget {params codes_paths} {
    variable root
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set log [file join [file dirname $params] budget.log]
    set command [list $python [file join $root budget pd_margin.py] $params --model [program] --close-q]
    foreach path $codes_paths {
        lappend command --codes $path
    }
    set output [run $log $command]
    foreach line [split $output \n] {
        if {[string match "pd_margin:*" $line]} {
            puts "model: [string range $line 11 end]"
        }
    }
    set figures [figures $output]
    require $figures {pd_margin_mv pd_margin_close_q pd_open_mv pd_cursors_mv pd_tail_mv pd_q_sigma_mv} "pd_margin.py"
    return $figures
}

# The model against the lane's held values, on the same symbols and codes
proc receiver_model::compare {params codes_path held} {
    set log [file join [file dirname $held] compare.log]
    set output [run $log [list [program] compare $params --codes $codes_path --held $held]]
    set figures [figures $output]
    require $figures {eye_model_mv eye_lane_mv margin_model_mv margin_lane_mv} "rx_model compare"
    return $figures
}

# Trace of one seed's training, beside the parameters
proc receiver_model::trace_path {params seed} {
    return [file join [file dirname $params] trace_$seed.txt]
}

# Command that trains the logic's bit-true C++ copy with one noise seed and writes its trace,
# running on for hold symbols after the training when hold is above zero
proc receiver_model::copy_command {params seed hold} {
    variable training_symbols
    set command [list [program] train $params --seed $seed --symbols $training_symbols \
        --trace [trace_path $params $seed]]
    if {$hold > 0} {
        lappend command --hold $hold
    }
    return $command
}

# Figures of one copy's training run. A run that never locked has no lock_symbols and is
# marked as not locked, and every other training figure must be there. The convergence comes
# from the trace, over the training's own symbols and not the run on after it.
proc receiver_model::copy_result {params seed output} {
    variable training_figures
    variable training_symbols
    set codes_path [file join [file dirname $params] codes_$seed.txt]
    set figures [figures $output]
    set locked [dict exists $figures lock_symbols]
    set names [lsearch -all -inline -not -exact $training_figures lock_symbols]
    require $figures $names "rx_model train with seed $seed"
    set result [dict create seed $seed locked $locked codes [codes_of $figures $codes_path] codes_path $codes_path]
    foreach name [list {*}$training_figures trim_wander_codes] {
        if {[dict exists $figures $name]} {
            dict set result $name [dict get $figures $name]
        }
    }
    set rows [training_trace::read [trace_path $params $seed] $training_symbols]
    lassign [training_trace::convergence $rows $training_symbols] converged outside bands
    dict set result converge_symbols $converged
    dict set result converge_trim $outside
    dict set result steady_bands $bands
    return $result
}

# Train the copy over the noise seeds, a few runs side by side, and return one result a seed.
# Each run's output is kept beside the parameters as its codes file, and only the first seed
# runs on after its training.
proc receiver_model::train_copies {params seeds hold {jobs 2}} {
    set folder [file dirname $params]
    set results {}
    for {set first 0} {$first < [llength $seeds]} {incr first $jobs} {
        set running {}
        foreach seed [lrange $seeds $first [expr {$first + $jobs - 1}]] {
            set command [copy_command $params $seed [expr {$seed eq [lindex $seeds 0] ? $hold : 0}]]
            if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
                error "receiver_model: rx_model did not start for seed $seed: $pipe"
            }
            lappend running $seed $pipe
        }
        foreach {seed pipe} $running {
            set output [read $pipe]
            set status [catch {close $pipe} message options]
            set handle [open [file join $folder codes_$seed.txt] w]
            puts -nonewline $handle $output
            close $handle

            # exit status 3 is a training that never locked, which copy_result marks
            set never_locked 0
            if {$status && [dict exists $options -errorcode]} {
                set errorcode [dict get $options -errorcode]
                set never_locked [expr {[lindex $errorcode 0] eq "CHILDSTATUS" && [lindex $errorcode 2] == 3}]
            }
            if {$status && !$never_locked} {
                set last [lindex [split [string trim $output] \n] end]
                error "receiver_model: training with noise seed $seed failed: $last"
            }
            lappend results [copy_result $params $seed $output]
        }
    }
    return $results
}

# Worst of one figure over the seeds' results (the largest), with its seed
proc receiver_model::worst_of {results name} {
    set worst {}
    foreach result $results {
        if {![dict exists $result $name]} {
            error "receiver_model: seed [dict get $result seed] has no $name"
        }
        set value [dict get $result $name]
        if {$worst eq {} || $value > [lindex $worst 0]} {
            set worst [list $value [dict get $result seed]]
        }
    }
    if {$worst eq {}} {
        error "receiver_model: no $name to take the worst of"
    }
    return $worst
}

# Pulse figures at a codes file's peaking code and sampling time
proc receiver_model::pulse {params codes_path} {
    set log [file join [file dirname $params] pulse_[file rootname [file tail $codes_path]].log]
    set output [run $log [list [program] pulse $params --codes $codes_path]]
    set figures [figures $output]
    require $figures {cursor_mv isi_sum peak_mv} "rx_model pulse"
    return $figures
}
