# Lane: run time and time step

The first whole lane at tt, with ngspice's default solver and steps of at most 2 ps, had not reached the end of its 24 ns after 20 minutes. ngspice's own accounting (`rusage all` on a 0.4 ns slice) put 90 % of the time in loading the devices: about 3,000 BSIM-CMG instances, 1,740 of them in the sixty comparators and 1,140 in the four ladders, at some 3 Newton iterations a step.

Two changes brought the lane to about 24 minutes at tt. The lane and pulse decks use KLU (`.options klu`), which cut a 0.8 ns slice from over 4 minutes to under 1. The lane allows steps of up to 3 ps, which cut a 2 ns slice from 112 s to 74 s with the IP's energy within 0.04 %. With 4 ps or 5 ps steps Newton stalls in the first 10 to 40 ps ("Timestep too small" at a dielectric-loss node of the channel), and at ff_cold it stalled with 3 ps steps too, so the lane bench reruns the deck with 2 ps steps when ngspice stops that way.

The target is about 6 CPU minutes a corner. Reaching it would need fewer devices in the lane, most readily in the ladders' DAC decoders, which are static in the lane but are evaluated at every step.
