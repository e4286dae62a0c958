# track_hold bench stalls on the comparator fixture

The first bench tied the source, drain and bulk of the fixture's 15 PMOS gates straight to an ideal 0.55 V source. The transient stopped with "Timestep too small ... trouble with node v.xac.vcomp#branch" at about 170 ps at tt, and at a different rig each time any rig was removed. Gear integration and a tighter chgtol did not help.

Feeding the tail node through 1 ohm fixes it, and the clock buffer bench's switch fixture uses the same resistor. A second ideal source on the drains alone made the operating point fail, so keep the resistor if you copy the fixture into another bench.
