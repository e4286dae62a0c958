# rx_cml_buffer output common mode

The first cut mirrored the tail from ibias (20 to 1) into 500 ohm loads and 400-fin slvt followers, with no common-mode control. A hand run of that cut with the T/H fixture gave an output common mode of 0.269 V at tt, 0.221 V at ss_cold, 0.227 V at ss_hot, 0.315 V at ff_cold and 0.323 V at ff_hot, against 0.28 V +-0.03 V.

The output sits at vdd minus the load drop minus the follower's gate-source voltage. The load drop is constant over rfac, so the supply step (0.665 V against 0.735 V) and the follower voltage (0.259 V at ss_cold against 0.221 V at ff_hot) add in the same direction.

The buffer now senses its output common mode through two 10 kohm resistors and compares it with vref in a PMOS-input amplifier that drives the tail gates. vref is 0.4 vdd from a resistor divider (see rx_bias-mismatch.md for why it is not a current into a resistor). The buffer bench gives 0.267 V (ss_cold) to 0.296 V (ff_hot), and the loop recovers from a 30 mV input common-mode step within 5 ns with under 2 mV of overshoot.
