# rx_comparator energy

The block bench prints 37 fJ a decision from vdd at tt, 28 to 32 fJ at the slow corners and 47 to 52 fJ at the fast corners, against about 30 fJ. The clock pin adds 4.5 fF, which the clock buffer pays.

The four 256-fin inputs dominate. In reset their common source falls to 0.2 to 0.35 V (lowest at ff), and every evaluation recharges it, the drains and the channels to vdd. The kick dummies add about 14 fJ, and without them the cell uses 23 fJ but fails the threshold check. Halving the reference dummies saves 4 fJ and moves the 60 mV threshold to 42 mV, so it is not done. At 37 fJ the 60 comparators draw about 6.4 mA at 2 GHz, against the 5.1 mA allocation.
