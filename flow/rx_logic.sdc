# Seaglass-rx logic constraints

# Times are in ps and loads in fF, the units of the ASAP7 libraries.
set phase_period 500
set word_period 2000

# capture phases, ph k rising k x 125 ps after ph0
for {set k 0} {$k < 4} {incr k} {
    set rise [expr {$k * $phase_period / 4}]
    create_clock -name ph$k -period $phase_period -waveform [list $rise [expr {$rise + $phase_period / 2}]] \
        [get_ports "ph\[$k\]"]
}
set_input_transition 15 [get_ports {ph[*]}]

# word clock
# CTS stops on a generated clock at a register's own output, so the clock is created on the
# gate that drives the word_clock net behind the divider's last stage.
set word_root [get_pins -of_objects [get_nets word_clock] -filter "direction == output"]
if {[llength $word_root] != 1} {
    error "rx_logic.sdc: expected one driver of net word_clock, found [llength $word_root]"
}
if {[llength [get_pins -quiet "[get_full_name [get_cells -of_objects $word_root]]/CLK"]] != 0} {
    error "rx_logic.sdc: net word_clock is driven by a register, not by a gate after it"
}
create_generated_clock -name word_clock -source [get_ports {ph[0]}] -divide_by 4 $word_root

# Sub-ADC k holds its decision from 118 to 545 ps after its sampling edge, and ph k+1
# captures it 375 ps after that edge, so each code is valid from 257 ps before its capture
# edge to 170 ps after it.
set therm_clock {ph1 ph2 ph3 ph0}
for {set k 0} {$k < 4} {incr k} {
    set ports [get_ports "therm$k\[*\]"]
    set_input_delay -clock [lindex $therm_clock $k] -max [expr {$phase_period - 257}] $ports
    set_input_delay -clock [lindex $therm_clock $k] -min 170 $ports
}

# register bus and settings, on the word clock
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write}]
set_input_delay -clock word_clock -max [expr {0.3 * $word_period}] $bus_inputs
set_input_delay -clock word_clock -min 0 $bus_inputs
set word_outputs [get_ports {bus_rdata[*] peak[*] trim_lines[*] phase_code[*] state[*] flags[*] lock}]
set_output_delay -clock word_clock -max [expr {0.3 * $word_period}] $word_outputs
set_output_delay -clock word_clock -min 0 $word_outputs

# drive and load of the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# The reset is asserted at any time and released through two flops in each domain, so it
# keeps only a bound of one phase period on the way to the synchronisers.
set_max_delay -ignore_clock_latency -from [get_ports reset_n] $phase_period
set_false_path -hold -from [get_ports reset_n]

# The word register loads only on the ph0 edge before the word clock rises and holds for four
# ph0 cycles, so the next load comes three ph0 cycles after the edge that takes it.
set_multicycle_path -hold 3 -start -from [get_clocks ph0] -to [get_clocks word_clock]

# derate of 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
