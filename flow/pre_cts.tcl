# Word clock root

# Port buffering put a buffer between the word clock and its port, and CTS skips a net that
# already holds a buffer, so that buffer is removed again.
set port_driver [get_cells -of_objects \
    [get_pins -of_objects [get_nets word_clock] -filter "direction == output"]]
if {[string match BUF* [get_property $port_driver ref_name]]} {
    remove_buffers $port_driver
}

# The word clock is created on the inverter behind the divider. repair_clock_inverters would
# replace that inverter with clones beside the registers, and CTS then crashes on the missing
# pin, so the step is left out; the phase clocks pass no inverter.
proc repair_clock_inverters {args} {
    puts "pre_cts: repair_clock_inverters left out, the word clock is created on an inverter"
}
set driver [get_pins -of_objects [get_nets word_clock] -filter "direction == output"]
if {[get_full_name $driver] ne [get_full_name [get_property [get_clocks word_clock] sources]]} {
    error "pre_cts: net word_clock is driven by [get_full_name $driver], not by the word clock's pin"
}
