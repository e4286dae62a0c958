# Clocked terms in the simulation and the budget

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] clocked_terms_test.[pid]]
file mkdir $scratch
set sources {params analog logic measure unit_test}

# compile one source of a folder into its object
proc compile {folder name} {
    exec g++ -std=c++17 -O1 -c [file join $folder $name.cpp] -o [file join $folder $name.o] 2>@1
}

# link the unit tests of a folder, run them and count the failed checks
proc failures {folder} {
    global sources
    exec g++ -o [file join $folder unit_test] {*}[lmap name $sources {file join $folder $name.o}] 2>@1
    catch {exec [file join $folder unit_test] 2>@1} output
    if {![regexp {unit_test: (\d+) passed, (\d+) failed} $output -> passed failed]} {
        return -1
    }
    return $failed
}

# build the unaltered copy once
puts "clocked_terms_test: building the unit tests"
foreach name [glob -directory [file join $root model] *.cpp *.hpp] {
    file copy $name $scratch
}
set status [catch {
    foreach name $sources {
        compile $scratch $name
    }
} output]
check "unit tests build" {$status == 0}
if {$status} {
    puts $output
    finish clocked_terms_test
}
check "unaltered model passes its unit tests" {[failures $scratch] == 0}

# Each change to a copy of one source removes, doubles or flips one term where the
# simulation or the budget takes it. Every one must fail a unit test.
set changes {
    analog {terms.gain * u +} {u +} "gain left out"
    analog {terms.gain * u +} {2 * terms.gain * u +} "gain doubled"
    analog {terms.gain * u +} {-terms.gain * u +} "gain flipped"
    analog {terms.slew * step * std::abs(step)} {0.0} "slew left out"
    analog {terms.slew * step * std::abs(step)} {2 * terms.slew * step * std::abs(step)} "slew doubled"
    analog {terms.slew * step * std::abs(step)} {-terms.slew * step * std::abs(step)} "slew flipped"
    analog {+ terms.offset +} {+} "offset left out"
    analog {+ terms.offset +} {+ 2 * terms.offset +} "offset doubled"
    analog {+ terms.offset +} {- terms.offset +} "offset flipped"
    analog {terms.memory3 * earlier3} {0.0} "memory3 left out"
    analog {terms.memory3 * earlier3} {2 * terms.memory3 * earlier3} "memory3 doubled"
    analog {terms.memory3 * earlier3} {-terms.memory3 * earlier3} "memory3 flipped"
    analog {terms.memory4 * earlier4;} {0.0;} "memory4 left out"
    analog {terms.memory4 * earlier4;} {2 * terms.memory4 * earlier4;} "memory4 doubled"
    analog {terms.memory4 * earlier4;} {-terms.memory4 * earlier4;} "memory4 flipped"
    analog {return transfer(params, clocked_input(} {return (clocked_input(} "transfer left out"
    analog {sampling_time() + params_.clocked[peak_].shift} {sampling_time()} "simulation's shift left out"
    analog {sampling_time() + params_.clocked[peak_].shift} {sampling_time() + 2 * params_.clocked[peak_].shift}
        "simulation's shift doubled"
    analog {sampling_time() + params_.clocked[peak_].shift} {sampling_time() - params_.clocked[peak_].shift}
        "simulation's shift flipped"
    measure {time + params.clocked[code].shift} {time} "budget's shift left out"
    measure {time + params.clocked[code].shift} {time + 2 * params.clocked[code].shift} "budget's shift doubled"
    measure {time + params.clocked[code].shift} {time - params.clocked[code].shift} "budget's shift flipped"
    measure {double step = level_step(params, before, a);} {double step = 0.0;} "budget's step left out"
    measure {double step = level_step(params, before, a);} {double step = 2 * level_step(params, before, a);}
        "budget's step doubled"
    measure {double step = level_step(params, before, a);} {double step = level_step(params, a, before);}
        "budget's step flipped"
    measure {run.earlier = held_range(params, code, time);} {run.earlier = {0.0, 0.0};} "budget's memory bound left out"
    measure {run.earlier = held_range(params, code, time);}
        {run.earlier = held_range(params, code, time); run.earlier[0] *= 2; run.earlier[1] *= 2;}
        "budget's memory bound doubled"
    measure {double shift = params.jitter * slope[sample];} {double shift = 0.0;} "budget's jitter left out"
    measure {double shift = params.jitter * slope[sample];} {double shift = 2 * params.jitter * slope[sample];}
        "budget's jitter doubled"
}
set altered [file join $scratch altered]
file mkdir $altered
foreach {name before after label} $changes {
    set handle [open [file join $root model $name.cpp]]
    set text [read $handle]
    close $handle
    if {[string first $before $text] < 0} {
        check "$label: source text found" 0
        continue
    }
    foreach other [glob -directory $scratch *.o *.hpp] {
        file copy -force $other $altered
    }
    set handle [open [file join $altered $name.cpp] w]
    puts -nonewline $handle [string map [list $before $after] $text]
    close $handle
    if {[catch {compile $altered $name} output]} {
        check "$label: altered copy builds" 0
        puts $output
        continue
    }
    set count [failures $altered]
    puts "clocked_terms_test: $label, $count unit checks failed"
    check "$label fails a unit test" {$count > 0}
}

file delete -force $scratch
finish clocked_terms_test
