# rx_bias mirror errors in vcm

In the first design both cells made their common-mode reference as 20 uA / rfac into a resistor, through NMOS and PMOS mirrors. A single 5-fin diode at iref mirrored into stacked 2 x 10-fin devices put the outputs 2.8 % low at tt and 5.9 % low at ss_cold, and the bias bench reported vcm_error of 5.8 mV at tt and 13.7 mV at ss_cold.

With stacked diodes in both cells, vcm_error was still -15.7 mV at ff_hot and -14.7 mV at ff_cold. The buffer built its reference through one more pair of mirrors than rx_bias did (the ibuf source and the buffer's own bias diode), and each pass added an error that follows the supply, because the PMOS gate sat at 0.30 V to 0.41 V while the consumer pins sit at 0.30 V to 0.34 V.

A half-scale copy of the buffer's path inside rx_bias brought vcm_error to 2.5 mV or less at every corner, but the mismatch run in rx_bias-mismatch.md showed that any reference built from mirrored currents spreads far more than this. Both cells now take vref from a resistor divider, and the copy was removed.
