# rx_ref_ladder: gain step near its limit under mismatch

With 16-fin gain units and 80 mV of degeneration, a hand run over three fixed seeds (delvtrand with sigma 27 mV / sqrt(fins) on every device, the 15 unary carries of the gain code and the 8 carries of the offset code) gave a largest gain step of 0.433 % against the 0.5 % limit (seed 2, tt).

The carry between a unary cell (8 units) and the binary cells (7 units) swaps about 15 units, so the step error is about 3.9 times the error of one unit. At 0.15 uA a unit is deep in weak inversion, where a 16-fin device has about 6.8 % of current sigma even with degeneration.

The gain units now have 32 fins and 100 mV of degeneration, and the offset units have 16 fins. The same seeds then gave gain steps of 0.26 to 0.38 % and offset steps of 0.99 to 1.54 mV at tt and ss_cold. The trim bench over the project's seeds remains the check.
