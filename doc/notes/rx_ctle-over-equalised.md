# rx_ctle: front end over-equalised

The first lane run at tt sampled on the steep edge of the pulse and decided 53 of 320 bits wrong, with the held eye closed at -20.8 mV. Its pulse run (`lane.tcl` at tt) showed every peaking code past the right amount: at the pulse peak the first post-cursor was -22 mV of 141 mV at code 0 and -40 mV of 164 mV at code 1. The phase search then picked a point 29 ps before the peak, where the post-cursor crossed zero but the slope was 2.4 mV/ps, so clock delay moved by the rail ripple and the switch's signal-dependent turn-off closed the eye.

The CTLE alone had been set for 7 to 11 dB of peaking, but the channel loses only about 6 dB more at 4 GHz than at low frequency, and the CML buffer adds 1.4 dB of its own peaking. Hand pulse runs with the base source capacitor at 50 fF and 30 fF showed the right amount near 60 fF at tt (first post-cursor -5 mV of 123 mV).

The base capacitor is now 30 fF, and the switched pairs add 15 fF and 30 fF, so the four codes are 30, 45, 60 and 75 fF, 1.7 to 5.6 dB of CTLE peaking at tt (`signoff sim signoff/seaglass_rx.toml ctle --corner tt`). The phase search also now takes the widest eye that still holds 10 ps either side, which keeps it off the edge.
