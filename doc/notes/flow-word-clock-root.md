# Flow: where the word clock is created

The word clock is the divider's last stage, which CTS cannot take as the pin of a generated clock. In the synthesised netlist the net `word_clock` is driven by an inverter behind the register's QN output, and the constraints create the generated clock (ph0 divided by four) on that inverter's output. The constraints look the pin up as the only driver of the net, because its instance name changes with every synthesis.

The first version tested that the driver is no register through the instance property `is_sequential`, which OpenSTA does not have, so reading the constraints stopped the flow after synthesis. The test now looks for a clock pin (CLK) on the driving instance, and the constraints stop with a message when the net has no single driver or is driven by a register.

The output port `word_clock` carries the clock to the bus master and is therefore left without an output delay. check_setup counts it as the one unconstrained endpoint, and the flow bench accepts that endpoint by name and no other.
