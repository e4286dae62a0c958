# rx_clock_buffer ckc delay over corners

ckc comes from ph through seven inverters, against the two of the ck path. Its rise follows the ck fall by 24.9 ps at tt, 40.0 ps at ss_hot and 15.8 ps at ff_cold, so the fast corners fall below the 20 ps end of the 20 to 40 ps window (`signoff sim signoff/seaglass_rx.toml clock_buffer --corner ff_cold`).

The cause is the gate delay itself, which changes by a factor of about 2.5 between ss_hot and ff_cold, while a window from 20 to 40 ps allows a factor of 2. Two other forms were tried. Skewing the first stage's threshold to add a delay from the fixed 15 ps ph edge gave 18.8 to 45.1 ps. An RC stage of 3 kohm and 4 fF after a strong first inverter gave 17.2 to 40.4 ps, since the resistor and capacitor spread (rfac times cfac) is still 0.72 to 1.32. Neither fits the window, so the plain chain was kept.

The chain was centred so that the slow corners stay at or under 40 ps, which protects the comparators' time to decide before capture. At ff_cold the T/H switch is off before ck crosses 50 %, and ckc crosses 50 % another 15.8 ps later, so the comparators do not start while the switch is still on.

The bench loads ckc with 90 fF for the 15 clock pins. The comparator draft reports 4.5 fF a pin, about 68 fF in all. With that load the delay falls to 21.2 ps at tt, 33.8 ps at ss_hot and 13.5 ps at ff_cold, and the current to 237 uA at tt. If that load is confirmed, the chain should be lengthened by about 4 ps at tt.
