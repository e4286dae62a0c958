# rx_cml_buffer overshoot from the degeneration capacitor

The pair's 50 fF × cfac across the 720 ohm × rfac degeneration put a zero near 3 GHz, which made up for the slow follower output into the T/H load. With the sink-drive loop tried on the output stage (design note "rx_cml_buffer follower slew into the real load"), which made it faster, that zero showed as an overshoot with a tail of about 48 ps (the degeneration's RC). At ss_cold with 150 ohm of follower drain sense resistance, a full-swing step overshot its final value by 42 mV and was still 6.7 mV off one UI after the input crossing, with 3.3 dB of peaking at the hold node.

That change took the capacitor to 30 fF × cfac, and the schematic keeps 50 fF until the change is taken. Less helps ss_cold and hurts ss_hot, where the pair's drains limit the bandwidth:

| Cdegen | ss_cold settle, error at 1 UI | ss_hot settle, error at 1 UI |
|---|---|---|
| 20 fF | 105 / 106 ps, 0.35 / 0.06 mV | 141 / 145 ps, 3.9 / 4.1 mV |
| 30 fF | 87 / 88 ps, 1.5 / 1.1 mV | 135 / 138 ps, 3.0 / 3.2 mV |
| 35 fF | 139 / 124 ps, 2.4 / 2.0 mV | 130 / 133 ps, 2.5 / 2.7 mV |
| 40 fF | 153 / 143 ps, 3.5 / 3.1 mV | 123 / 126 ps, 1.8 / 2.1 mV |

These are rise / fall figures of the design study, ngspice on the buffer deck with each slice's comparators replaced by 340 fF × cfac a side, 60 ohm and 50 fF in the sink drive. No single value settles both slow corners within the UI. ss_hot needs more bandwidth at the pair's drains, where the follower's gate and, once its drain moves, the Miller share of its gate-drain capacitance load the 552 ohm loads. That is left open.
