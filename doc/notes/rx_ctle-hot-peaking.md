# rx_ctle peaking at the hot corners

With a 240-fin input pair and a 1 kohm degeneration resistor, the ctle bench gave 5.5 to 8.1 dB of peaking at ss_hot and 5.0 to 8.6 dB at ff_hot across the four codes, against 7 dB of channel loss at 4 GHz plus the roll-off of the buffer and track-and-hold.

Peaking is limited by the ratio of the high-frequency gain (gm times the load) to the DC gain. At 85 C the input pair's gm/ID is lower, so that ratio falls by about 1.5 dB.

The input pair grew to 360 fins, which raises gm/ID in weak inversion, and the degeneration resistor went to 1.1 kohm, which lowers the DC gain to about -4.4 dB. The peaking switches were doubled (48 and 96 fins) because their on-resistance cost 0.2 to 0.4 dB on the two upper codes. The hot corners now reach 9.5 dB (ff_hot) and 10.4 dB (ss_hot) on code 3.
