# rx_comparator hold-node kick

The first cut was a plain PMOS StrongARM with a clocked tail and drains reset to vss. In a hand run of `benches/comparator.sp` at tt it moved the 200 fF hold nodes by 22.7 mV in common mode and 9.3 mV differentially at a 160 mV input, and a threshold staircase with Vref = +60 mV put the threshold below 40 mV (`threshold_ok = 0`).

In reset the tail floats down to about 0.3 V and the input channels vanish. When the tail switches on, the channels form and pull the gates up. The signal pair keeps that charge on its hold capacitor, while the reference pair sees a spike of about 35 mV through the 100 ohm tap. The inputs run near threshold, so a 10 mV common-mode difference between the pairs scales the threshold by roughly 30 % in weak inversion.

Each input now carries a dummy PMOS whose source and drain sit on a node driven from clk by its own 32-fin inverter. The dummy channel is formed in reset and gone in evaluation, so each input keeps nearly the same charge, and the driver is sized so that the dummy node falls about as fast as the tail rises. Dummies of the full 256 fins left a settled common-mode drop of 3.4 to 6.2 mV per comparator on 200 fF, because their overlap capacitance sees the whole clock swing. At 224 fins the settled drop is 0.7 to 2.0 mV and the settled differential move is 0.5 to 1.2 mV at a 160 mV input, a gain error under 1 %.

| figure at tt | first cut | with 224-fin dummies |
|---|---|---|
| threshold for Vref = 60 mV | below 40 mV | 55.5 mV |
| threshold for Vref = 140 mV | below 110 mV | 128.8 mV |
| kick_cm_mv (peak) | 22.7 | 7.3 |
| kick_diff_mv (peak) | 9.3 | 2.4 |
| kick_cm_end_mv | | 1.6 |
| kick_diff_end_mv | | 0.8 |
| energy_fj | 23 | 37 |

The threshold scale left is 0.90 to 0.93 over tt, ss_hot, ss_cold and ff_hot, so the ladder span takes it up. The peak common-mode dip of 5 to 10 mV comes early in the evaluation, while the dummy node falls ahead of the tail.
