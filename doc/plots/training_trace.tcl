# Training trace plot

# Writes doc/plots/training_<corner>.png from a model or lane run folder that holds training.txt,
# e.g. tclsh doc/plots/training_trace.tcl build/signoff/seaglass_rx.sim.model/spec/model/tt tt
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv folder corner
if {$folder eq "" || $corner eq ""} {
    puts stderr "usage: tclsh doc/plots/training_trace.tcl RUN_FOLDER CORNER"
    exit 2
}
set trace [file join $folder training.txt]
if {![file readable $trace]} {
    puts stderr "training_trace: no $trace"
    exit 1
}

# check the columns the plot uses
set handle [open $trace r]
gets $handle header
close $handle
set wanted {symbols state peak offset0 offset1 offset2 offset3 gain0 gain1 gain2 gain3 c_pre c_main c_post h}
if {$header ne $wanted} {
    puts stderr "training_trace: unexpected columns in $trace: $header"
    exit 1
}

set png [file join $root doc plots training_$corner.png]
set script [format {set terminal pngcairo size 640,520 font ",9"
set output "%s"
set multiplot layout 3,1 title "Training from the untrimmed state at %s (model)" noenhanced
set grid
set key outside right
set ylabel "offset code"
plot for [k=4:7] "%s" every ::1 using 1:k with steps title sprintf("sub-ADC %%d", k-4)
set ylabel "gain code"
plot for [k=8:11] "%s" every ::1 using 1:k with steps title sprintf("sub-ADC %%d", k-8)
set ylabel "taps"
set xlabel "symbols from reset"
plot "%s" every ::1 using 1:12 with steps title "C pre", "" every ::1 using 1:13 with steps title "C main", \
     "" every ::1 using 1:14 with steps title "C post", "" every ::1 using 1:15 with steps title "h"
unset multiplot
} $png $corner $trace $trace $trace]
set handle [open [file join $folder training.gp] w]
puts $handle $script
close $handle
exec gnuplot [file join $folder training.gp]
puts "training_trace: wrote $png"
