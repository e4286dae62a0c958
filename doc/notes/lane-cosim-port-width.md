# Lane: logic ports in d_cosim

The first co-simulated lane gave the logic's PRBS checker no sync in any run, although the comparator outputs in the saved waveform were right. The logic's wrapper took the sixty comparator outputs as one 60-bit input port, and Icarus through ngspice's d_cosim bridge passes only the low 32 bits of a port: printed inside the logic, the upper 28 bits read as a mix of z and x. A 40-bit test port showed the same, while two 2-bit ports in one model both arrived whole, in the order of the deck's node list.

The wrapper now takes one 15-bit port a sub-ADC (codes3 to codes0), and tests/lane_cosim_test.tcl runs the logic on a digital stream through the same wrapper. Every adc_bridge has a 1 ps delay, because XSPICE bridges default to 1 ns.
