# Margin scan plot

# Writes doc/plots/margin_scan_<corner>.png: the model's peak-distortion margin after FFE and DFE
# against the sampling offset, worst of the four sub-ADCs, from a model or lane run folder that holds
# model_parameters.txt and codes.txt, e.g.
# tclsh doc/plots/margin_scan.tcl build/signoff/seaglass_rx.sim.model/spec/model/tt tt
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib receiver_model.tcl]
lassign $argv folder corner
if {$folder eq "" || $corner eq ""} {
    puts stderr "usage: tclsh doc/plots/margin_scan.tcl RUN_FOLDER CORNER"
    exit 2
}
set params [file join $folder model_parameters.txt]
set codes [file join $folder codes.txt]
foreach path [list $params $codes] {
    if {![file readable $path]} {
        puts stderr "margin_scan: no $path"
        exit 1
    }
}

# scan the sampling offset in steps of 0.05 UI
set table [file join $folder margin_scan.txt]
set out [open $table w]
for {set step -10} {$step <= 10} {incr step} {
    set offset [format %.2f [expr {$step * 0.05}]]
    set worst {}
    foreach adc {0 1 2 3} {
        set output [exec [receiver_model::program] margin $params --codes $codes --offset $offset --adc $adc]
        set figures [receiver_model::figures $output]
        receiver_model::require $figures margin_mv "rx_model margin"
        set margin [dict get $figures margin_mv]
        if {$worst eq {} || $margin < $worst} {
            set worst $margin
        }
    }
    puts $out "$offset $worst"
    puts "margin_scan: offset $offset UI, margin $worst mV"
}
close $out

set png [file join $root doc plots margin_scan_$corner.png]
set script [format {set terminal pngcairo size 560,360 font ",9"
set output "%s"
set title "Peak-distortion margin after FFE and DFE at %s, worst sub-ADC (model)" noenhanced
set xlabel "sampling offset (UI)"
set ylabel "margin at the T/H output (mV)"
set grid
unset key
set arrow from -0.5,20 to 0.5,20 nohead dt 2 lc rgb "#c03020"
plot "%s" using 1:2 with linespoints pt 7 ps 0.6 lc rgb "#4060a0"
} $png $corner $table]
set handle [open [file join $folder margin_scan.gp] w]
puts $handle $script
close $handle
exec gnuplot [file join $folder margin_scan.gp]
puts "margin_scan: wrote $png"
