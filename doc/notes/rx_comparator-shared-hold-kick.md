# rx_comparator: kick on the shared hold node

The sub-ADC transfer bench at tt (`signoff sim signoff/seaglass_rx.toml sub_adc --corner tt`) put the fifteen thresholds at -67.7 to +67.8 mV instead of -140 to +140 mV, a sub-ADC gain of 2.13, with a differential kick of 10.3 mV and a common-mode kick of 8.8 mV on the hold node.

The comparator bench had checked the kick with one comparator on 200 fF a side. In the sub-ADC fifteen comparators share one hold node of about 290 fF, so each has about 19 fF behind it. When the tails switch on, the input and dummy channels move out of step for some 20 ps, and the hold node's common mode dipped 70 mV just as the latch decided. The reference inputs sat on the ladder's 500 fF tap capacitors and hardly moved. The signal pair then had far more gm than the reference pair, and the threshold shrank by half.

The fix puts 10 kohm (times rfac) in series with each reference input inside the comparator. With the 18 fF of the reference gate and its dummy, each reference input now floats for the 40 ps decision as the signal input does, so the strobe kicks both pairs alike and the kick cancels at the threshold, where both pairs are in the same state. The time constant of about 185 ps lets each reference input settle back to its tap between decisions 500 ps apart. In a hand run of the same transfer deck the thresholds came to -143.5 to +143.5 mV in steps of 20 mV, within the 4 mV resolution of the ramp. A 5 kohm resistor left them at -127.5 to +127.6 mV.
