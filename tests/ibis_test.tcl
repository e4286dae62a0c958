# IBIS generator and reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root ibis make_ibis.tcl]
set cases [file join $root tests cases]
set python [file join $root build venv bin python]
set reader [file join $root ibis read_ibis.py]
set scratch [file join /tmp ibis_test.[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Run the reader; return its exit status and its output
proc read_back {args} {
    global python reader
    set status [catch {exec $python $reader {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure_of {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)$" $output]
    if {[llength $values] != 2} {
        error "expected one $name line"
    }
    return [lindex $values 1]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# check number parsing
puts "ibis_test: SPICE numbers"
check "plain number" {[ibis::spice_number 0.2] == 0.2}
check "nano suffix" {[near [ibis::spice_number 0.3n] 3e-10 1e-22]}
check "meg is not milli" {[ibis::spice_number 10meg] == 1e7}
check "milli" {[near [ibis::spice_number 5m] 5e-3 1e-15]}
check "kilo with exponent" {[ibis::spice_number 2.5e1k] == 25000}
check "word refused" {[raises {ibis::spice_number abc} "*not a SPICE number*"]}
check "unknown scale refused" {[raises {ibis::spice_number 3x} "*unknown scale*"]}

# check the corners read from a limits file
puts "ibis_test: corners"
set corners [ibis::read_corners [file join $cases ibis_corners.toml] {tt ss_hot ff_cold}]
check "three corners read" {[dict size $corners] == 3}
check "ss_hot process" {[dict get $corners ss_hot process] eq "ss"}
check "ss_hot supply" {[dict get $corners ss_hot vdd] == 0.665}
check "ss_hot temperature" {[dict get $corners ss_hot temp] == 85}
check "ss_hot resistor spread" {[dict get $corners ss_hot rfac] == 0.85}
check "ss_hot capacitor spread" {[dict get $corners ss_hot cfac] == 1.15}
check "ff_cold supply" {[dict get $corners ff_cold vdd] == 0.735}
check "ff_cold temperature" {[dict get $corners ff_cold temp] == 0}
check "ff_cold wire factor" {[dict get $corners ff_cold wire] == 2}
check "missing corner refused" {[raises {ibis::read_corners [file join $cases ibis_corners.toml] {tt sf_hot}} "*no corner sf_hot*"]}
check "corner without temperature refused" {[raises {ibis::read_corners [file join $cases ibis_corners.toml] {no_temp}} "*has no temp*"]}
check "missing limits file refused" {[raises {ibis::read_corners [file join $cases no_such.toml] {tt}} "*missing*"]}
set header [ibis::corner_header ss_hot [dict get $corners ss_hot] /opt/pdk/asap7/models/ngspice]
check "header includes the slow models" {[string match "*7nm_SS.pm*" $header]}
check "header sets the temperature" {[string match "*.temp 85.0*" $header]}
check "header sets the supply" {[string match "*.param vdd=0.665*" $header]}
check "header sets rfac" {[string match "*.param rfac=0.85*" $header]}
check "missing model file refused" {[raises {ibis::corner_header tt [dict get $corners tt] $scratch} "*missing model file*"]}
write_file [file join $scratch header.spice] "* tt\n.include /kit/models/7nm_TT.pm\n.temp 25\n"
check "model folder from a header" {[ibis::model_folder [file join $scratch header.spice]] eq "/kit/models"}
write_file [file join $scratch header_bad.spice] "* tt\n.lib /kit/models/other.lib tt\n"
check "header without models refused" {[raises {ibis::model_folder [file join $scratch header_bad.spice]} "*no 7nm*"]}

# check the probe copy of the cell
puts "ibis_test: probe cell"
set probe [split [ibis::probe_cell [ibis::read_text [file join $cases ibis_term.spice]]] \n]
check "probe brings out the centre tap" {[lindex $probe 0] eq ".subckt rx_term_probe inp inn vdd vss ct"}
check "probe keeps the body" {[lrange $probe 1 end-1] eq [list "R1 inp ct {50*rfac} m=1" "R2 inn ct {50*rfac} m=1" "NM1 inp vss vss vss nmos_rvt l=20n nfin=8 nf=24 m=8" "C12 ct vss {0.15f*cfac} m=1"]}
check "probe ends its cell" {[lindex $probe end] eq ".ends"}
check "cell without a centre tap refused" {[raises {ibis::probe_cell [ibis::read_text [file join $cases ibis_term_no_tap.spice]]} "*no centre tap*"]}
check "cell with other ports refused" {[raises {ibis::probe_cell [ibis::read_text [file join $cases ibis_term_ports.spice]]} "*ports*"]}
check "netlist without the cell refused" {[raises {ibis::probe_cell ".subckt other a b\nR1 a b 1k\n.ends"} "*no rx_term*"]}

# check the package values
puts "ibis_test: package"
set package [ibis::read_package [file join $root channel rx_package.spice]]
check "package resistance" {[near [dict get $package r] 0.2 1e-12]}
check "package inductance" {[near [dict get $package l] 0.3e-9 1e-21]}
check "die decap" {[near [dict get $package decap] 1.37e-9 1e-21]}
check "package without its inductor refused" {[raises {ibis::read_package [file join $cases ibis_package_garbled.spice]} "*no lpackage*"]}

# Sweep of a known pin: 50 ohm to 0.45 V, a ground device drawing 2 mS below 0 V and a
# power device drawing 4 mS above 0.7 V, on rails that also carry 10 uA at rest
puts "ibis_test: clamp tables"
set vdd 0.7
proc known_rows {voltages} {
    set rows {}
    foreach voltage $voltages {
        set ground_device [expr {$voltage < 0 ? 2e-3 * $voltage : 0.0}]
        set power_device [expr {$voltage > 0.7 ? 4e-3 * ($voltage - 0.7) : 0.0}]
        set termination [expr {($voltage - 0.45) / 50.0}]
        set total [expr {$ground_device + $power_device + $termination}]
        lappend rows [list $voltage [expr {-$total}] [expr {-1e-5 + $power_device}] \
            [expr {1e-5 + $ground_device}]]
    }
    return $rows
}
set rest {0.0 -1e-5 1e-5}
set ground_voltages {}
set power_voltages {}
for {set k -30} {$k <= 60} {incr k} {
    lappend ground_voltages [expr {$k * 0.025}]
    lappend power_voltages [expr {$vdd - $k * 0.025}]
}
set ground_parts [ibis::split_currents [known_rows $ground_voltages] $rest]
set power_parts [ibis::split_currents [known_rows $power_voltages] $rest]
set row [lindex $ground_parts 10]
check "split: total at -0.5 V" {[near [lindex $row 1] [expr {-1e-3 - 0.019}] 1e-12]}
check "split: ground device at -0.5 V" {[near [lindex $row 2] -1e-3 1e-12]}
check "split: power device off at -0.5 V" {[near [lindex $row 3] 0.0 1e-12]}
check "split: termination at -0.5 V" {[near [lindex $row 4] -0.019 1e-12]}
lassign [ibis::fit_termination [concat $ground_parts $power_parts]] resistance zero_voltage residual
check "fit: 50 ohm" {[near $resistance 50.0 1e-6]}
check "fit: to 0.45 V" {[near $zero_voltage 0.45 1e-9]}
check "fit: on the line" {$residual < 1e-12}
check "fit: falling line refused" {[raises {ibis::fit_termination {{0 0 0 0 1e-3} {1 0 0 0 -1e-3}}} "*conductance*"]}
lassign [ibis::clamp_tables $ground_parts $power_parts $vdd $resistance $zero_voltage] ground power
check "ground clamp at 1.0 V holds its share of the termination" {[near [ibis::table_current $ground 1.0] [expr {(1 - 0.45 / 0.7) / 50}] 1e-9]}
check "ground clamp at -0.5 V adds the ground device" {[near [ibis::table_current $ground -0.5] [expr {-1e-3 - 0.5 * (1 - 0.45 / 0.7) / 50}] 1e-9]}
check "ground clamp draws nothing at 0 V" {[near [ibis::table_current $ground 0.0] 0.0 1e-12]}
check "power clamp draws nothing at Vdd" {[near [ibis::table_current $power 0.0] 0.0 1e-12]}
check "power clamp at Vdd - Vpin = -0.5 V adds the power device" {[near [ibis::table_current $power -0.5] [expr {2e-3 + 0.5 * 0.45 / 0.7 / 50}] 1e-9]}
check "power clamp at Vdd - Vpin = 0.7 V holds its share" {[near [ibis::table_current $power 0.7] [expr {-0.7 * 0.45 / 0.7 / 50}] 1e-9]}
set total_ok 1
foreach voltage {-0.5 0.0 0.45 1.2} {
    set sum [expr {[ibis::table_current $ground $voltage] + [ibis::table_current $power [expr {$vdd - $voltage}]]}]
    set expected [expr {($voltage < 0 ? 2e-3 * $voltage : 0.0) + ($voltage > 0.7 ? 4e-3 * ($voltage - 0.7) : 0.0) + ($voltage - 0.45) / 50.0}]
    if {![near $sum $expected 1e-9]} {
        set total_ok 0
    }
}
check "the two clamps add up to the pin's current" {$total_ok}
check "tables run from -Vdd to 2 Vdd" {[lindex $ground 0 0] == -0.75 && [lindex $ground end 0] == 1.5 && [lindex $power 0 0] == -0.75 && [lindex $power end 0] == 1.5}
check "missing table voltage refused" {[raises {ibis::table_current $ground 0.0125} "*no row*"]}

# check C_comp from the admittance
puts "ibis_test: C_comp"
set rows {{1e8 9e-13 0.02} {5e8 150e-15 0.02} {4e9 150e-15 0.02} {8e9 153e-15 0.02} {2e10 1e-12 0.02}}
lassign [ibis::capacitance $rows] mean spread
check "C_comp is the band's mean" {[near $mean 151e-15 1e-20]}
check "C_comp spread over the band" {[near $spread [expr {3.0 / 151}] 1e-9]}
check "negative capacitance refused" {[raises {ibis::capacitance {{5e8 -1e-13 0} {4e9 -1e-13 0}}} "*capacitance*"]}
check "no points in the band refused" {[raises {ibis::capacitance {{1e8 1e-13 0} {2e10 1e-13 0}}} "*in the band*"]}

# check ngspice's outputs are read whole
puts "ibis_test: ngspice outputs"
write_file [file join $scratch sweep.txt] " v-sweep i(vpin)\n 0.0 1.0\n 0.1 2.0\n 0.2 3.0\n"
check "sweep rows read" {[llength [ibis::read_rows [file join $scratch sweep.txt] {v-sweep i(vpin)}]] == 3}
check "other columns refused" {[raises {ibis::read_rows [file join $scratch sweep.txt] {v-sweep i(vother)}} "*columns*"]}
write_file [file join $scratch sweep_short.txt] " v-sweep i(vpin)\n 0.0 1.0\n 0.1\n 0.2 3.0\n"
check "short row refused" {[raises {ibis::read_rows [file join $scratch sweep_short.txt] {v-sweep i(vpin)}} "*short row*"]}
write_file [file join $scratch sweep_nan.txt] " v-sweep i(vpin)\n 0.0 1.0\n 0.1 nan\n 0.2 3.0\n"
check "word for a number refused" {[raises {ibis::read_rows [file join $scratch sweep_nan.txt] {v-sweep i(vpin)}} "*for a number*"]}
check "missing sweep refused" {[raises {ibis::read_rows [file join $scratch none.txt] {v-sweep}} "*missing*"]}
write_file [file join $scratch cut.log] "rest_voltage = 0.45\n"
check "log without its end refused" {[raises {ibis::check_log [file join $scratch cut.log]} "*did not finish*"]}
write_file [file join $scratch failed.log] "Error: no such vector\nibis-run-complete\n"
check "log with an error refused" {[raises {ibis::check_log [file join $scratch failed.log]} "*failed*"]}
check "logged value read" {[ibis::logged "rest_pin = -1.5e-09\n" rest_pin] == -1.5e-09}
check "missing logged value refused" {[raises {ibis::logged "rest_pin = \n" rest_pin} "*has no rest_pin*"]}

# Write a file from known columns, where the slow column's C_comp is the larger, and read it back
puts "ibis_test: written file"
proc known_column {vdd temp c_comp} {
    return [dict create vdd $vdd temp $temp rest_voltage 0.45 resistance 50.0 zero_voltage 0.45 \
        residual 0.0 c_comp $c_comp c_spread 0.0 ground $::ground power $::power]
}
set results [dict create typ [known_column 0.7 25 150e-15] min [known_column 0.665 85 170e-15] \
    max [known_column 0.735 0 130e-15]]
set written [file join $scratch seaglass_rx.ibs]
ibis::write_file $written $results $package {"Test run."}
set text [ibis::read_text $written]
check "C_comp smallest under min, largest under max" {[regexp -line {^C_comp\s+150.00fF\s+130.00fF\s+170.00fF$} $text]}
check "temperature columns" {[regexp -line {^\[Temperature Range\]\s+25.0\s+85.0\s+0.0$} $text]}
check "voltage columns" {[regexp -line {^\[Voltage Range\]\s+0.700V\s+0.665V\s+0.735V$} $text]}
check "thresholds about the rest voltage" {[regexp -line {^Vinl = 0.440V$} $text] && [regexp -line {^Vinh = 0.460V$} $text]}
check "package from the supply's package" {[regexp -line {^R_pkg\s+0.200\s} $text] && [regexp -line {^L_pkg\s+0.300nH\s} $text]}
check "file says it is generated" {[string match "*Generated by ibis/make_ibis.tcl*" $text]}
check "file names the AMI library" {[regexp -line {^Executable\s+Linux_gcc_64\s+seaglass_rx_ami.so\s+seaglass_rx_ami.ami$} $text]}
lassign [read_back $written] status output
check "written file reads" {$status == 0}
check "written file has no parse errors" {[figure_of $output parse_errors] == 0}
check "reader sees 50 ohm at the thresholds" {[regexp {input impedance (\S+) ohm} $output -> zin] && [near $zin 50.0 0.05]}
check "reader sees C_comp in order" {[string match "*C_comp 150.00, 130.00, 170.00 fF*" $output]}

# check the reader on files with known answers
puts "ibis_test: reader"
lassign [read_back [file join $cases ibis_good.ibs]] status output
check "known file reads" {$status == 0}
check "known file has no parse errors" {[figure_of $output parse_errors] == 0}
check "known file's input is 50 ohm" {[regexp {input impedance (\S+) ohm} $output -> zin] && [near $zin 50.0 0.05]}
lassign [read_back [file join $cases ibis_no_thresholds.ibs]] status output
check "file without thresholds reads" {$status == 0}
check "file without thresholds has one parse error" {[figure_of $output parse_errors] == 1}
lassign [read_back [file join $cases ibis_garbled.ibs]] status output
check "garbled file fails" {$status != 0}
check "garbled file prints no figure" {![regexp -line {^parse_errors = } $output]}
lassign [read_back [file join $cases ibis_missing.ibs]] status output
check "missing file fails" {$status != 0 && [string match "*no file*" $output]}
check "missing file prints no figure" {![regexp -line {^parse_errors = } $output]}
lassign [read_back [file join $cases ibis_good.ibs] --reference [file join $cases ibis_garbled.ibs]] status output
check "garbled reference fails" {$status != 0 && ![regexp -line {^table_differences = } $output]}
lassign [read_back [file join $cases ibis_good.ibs] --reference [file join $cases ibis_missing.ibs]] status output
check "missing reference fails" {$status != 0 && ![regexp -line {^table_differences = } $output]}

# check the comparison both ways
puts "ibis_test: comparison"
lassign [read_back [file join $cases ibis_good.ibs] --reference [file join $cases ibis_good.ibs]] status output
check "a file matches itself" {$status == 0 && [figure_of $output table_differences] == 0}
lassign [read_back [file join $cases ibis_moved.ibs] --reference [file join $cases ibis_good.ibs]] status output
check "moved current counted, small C_comp move not" {$status == 0 && [figure_of $output table_differences] == 1}
lassign [read_back [file join $cases ibis_good.ibs] --reference [file join $cases ibis_moved.ibs]] status output
check "moved current counted the other way" {$status == 0 && [figure_of $output table_differences] == 1}
lassign [read_back [file join $cases ibis_no_thresholds.ibs] --reference [file join $cases ibis_good.ibs]] status output
check "missing thresholds counted" {$status == 0 && [figure_of $output table_differences] == 2}

# check the committed file
puts "ibis_test: committed file"
lassign [read_back [file join $root ibis seaglass_rx.ibs]] status output
check "committed file reads" {$status == 0}
check "committed file has no parse errors" {[figure_of $output parse_errors] == 0}
check "committed file's input is near 50 ohm" {[regexp {input impedance (\S+) ohm} $output -> zin] && [near $zin 50.0 0.5]}

file delete -force $scratch
finish ibis_test
