# Lane eye plot

# Writes doc/plots/lane_eye_<corner>.png, over the first 80 UI after start-up, from a lane run folder (lane.txt and held.txt),
# e.g. tclsh doc/plots/lane_eye.tcl build/signoff/seaglass_rx.sim.lane/spec/lane/tt tt
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib lane_measure.tcl]
lassign $argv folder corner
if {$folder eq "" || $corner eq ""} {
    puts stderr "usage: tclsh doc/plots/lane_eye.tcl RUN_FOLDER CORNER"
    exit 2
}

# read timing and held values
set handle [open [file join $folder held.txt] r]
gets $handle timing
set held [read $handle]
close $handle
if {![regexp {sample_base (\S+) ui (\S+) window_start (\S+) window_stop (\S+)} $timing -> base ui start stop]} {
    puts stderr "lane_eye: no timing line in held.txt"
    exit 1
}
set table [lane::read_table [file join $folder lane.txt] {v(xlane.bufp) v(xlane.bufn)}]

# fold the buffer output over two unit intervals around each sampling instant
set traces [file join $folder eye_traces.txt]
set out [open $traces w]
set column_p [dict get [dict get $table index] v(xlane.bufp)]
set column_n [dict get [dict get $table index] v(xlane.bufn)]
set previous -1
foreach row [dict get $table rows] {
    set t [lindex $row 0]
    if {$t < $start || $t > $start + 80 * $ui} {
        continue
    }
    set phase [expr {fmod($t - $base + $ui, 2.0 * $ui)}]
    set trace [expr {int(floor(($t - $base + $ui) / (2.0 * $ui)))}]
    if {$trace != $previous} {
        puts $out ""
        set previous $trace
    }
    puts $out [format "%.1f %.1f" [expr {($phase - $ui) * 1e12}] \
        [expr {([lindex $row $column_p] - [lindex $row $column_n]) * 1e3}]]
}
close $out

# held values at the strobe, at time zero
set points [file join $folder eye_held.txt]
set out [open $points w]
foreach {t value symbol} $held {
    puts $out [format "0 %.2f %d" [expr {$value * 1e3}] $symbol]
}
close $out

set png [file join $root doc plots lane_eye_$corner.png]
set script [format {set terminal pngcairo size 560,380 font ",9"
set output "%s"
set title "Lane at %s: buffer output over two UI, held values at the strobe (schematic)" noenhanced
set xlabel "time from sampling edge (ps)"
set ylabel "differential (mV)"
set grid
unset key
plot "%s" using 1:2 with lines lc rgb "#4060a0" lw 0.4, "%s" using 1:2 with points pt 7 ps 0.5 lc rgb "#c03020"
} $png $corner $traces $points]
set handle [open [file join $folder eye.gp] w]
puts $handle $script
close $handle
exec gnuplot [file join $folder eye.gp]
puts "lane_eye: wrote $png"
