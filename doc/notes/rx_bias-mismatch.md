# rx_bias and rx_cml_buffer under threshold mismatch

A 30-seed hand Monte Carlo at tt, with delvtrand of sigma 27 mV / sqrt(fins) on every transistor of both cells, gave vcm with a sigma of 70 mV, vcm_error with a sigma of 65 mV and ibuf with a sigma of 4.5 uA (23 %). The mirrors ran 10 to 20 fins at 20 uA, where a mirror's current error is gm/I times the threshold difference, about 10 % a mirror. The reference current passed four mirrors before it reached the buffer's reference resistor, and the 16-fin amplifier pairs added about 10 mV of offset in each cell.

The fixes are these:
- vref in both cells is 0.4 vdd from a 60 kohm and 40 kohm divider (0.266 V to 0.294 V over the supply range), so no mirror sits in the path. It also keeps the T/H switch overdrive at 0.6 vdd.
- The current sources in rx_bias are single 100-fin devices over source resistors (0.1 V for NMOS, 0.15 V for PMOS), which divides the threshold error by about 0.14 V to 0.19 V instead of 0.04 V.
- The common-mode amplifiers use 2 x 256-fin rvt PMOS pairs and 2 x 32-fin NMOS loads over 5 kohm source resistors, with a 10 kohm resistor tail that needs no bias.

The same Monte Carlo on the schematic netlists now gives vcm sigma 2.4 mV, buffer common-mode sigma 2.4 mV, vcm_error sigma 3.2 mV (largest of 30 draws 7.1 mV), and an output current sigma of 0.7 uA (3.4 %) including the bench's own diode loads. The buffer's differential output offset is 7.7 mV sigma, mostly from the split tails. It is common to all four sub-ADCs.
