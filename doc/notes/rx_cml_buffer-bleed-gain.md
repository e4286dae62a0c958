# rx_cml_buffer gain loss from drain bleed sources

The first common-mode loop kept the tail at its mirror value and steered PMOS bleed sources at the two drains. At ss_hot the bleed had to carry about 170 uA a side with 0.15 V across it, so it ran in triode. Its output conductance (0.56 mS a side) shunted the 552 ohm load, and a hand run gave a DC gain of -1.9 dB at ss_hot against 3.0 dB at ff_cold. The amplifier output also had to swing 0.2 V between corners, which left 6 to 18 mV of loop error.

The loop now drives the tail gates instead. The tail current follows what the common mode needs (0.26 to 0.41 mA a side), and the split tail with 720 ohm of degeneration keeps gm times the degeneration near 2.5, so the gain moves little with that current. The buffer bench gives 0.81 dB (ss_hot) to 2.81 dB (ff_cold), and the loop error is under 2 mV.
