# rx_ctle: slow tail and peaking range

No peaking code reached the residual ISI of 0.12 at any corner, and ff_hot was 0.25 at the highest code. Two causes were found in the pulse bench at the five corners.

The chain loses about 1.5 dB between 60 MHz and 1 to 2 GHz, which leaves a slow tail (the taps h2 to h10 summed to about 16 mV at tt) that a single zero near 4 GHz cannot remove. A low-frequency section was added: 114 Ω × rfac in each source leg with 3.5 pF × cfac across it, a zero near 400 MHz with about 1.5 dB of boost.

The peaking zero sits at 1/(R3·C), so it moves with rfac × cfac, which is 0.72 at ff_hot. The old top code acted there like 54 fF at tt while ff_hot wanted about 72 fF. The codes are now 35, 51, 74 and 107 fF (steps of 1.45), the top one through a series switch that closes only at code 3. A first set of 35, 65, 95 and 125 fF left only one code under 0.12 at tt.

With both, ff_cold's peak excursion came to 154 mV at code 2, and the load resistors went from 333 Ω to 312 Ω for a peak of 145 mV. The pulse rows now hold at the five corners: tt code 1 (ISI 0.050), ss_hot code 2 (0.060), ss_cold code 0 (0.049), ff_hot code 3 (0.072), ff_cold code 2 (0.075). At ss_hot no second code is under 0.12 (0.122 and 0.135 either side), so the range has no code to spare there.
