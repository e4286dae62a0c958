# Flow: no tree for the word clock, then a crash in CTS

The first CTS run of the logic crashed (signal 11 in TritonCTS's setup) a few seconds after it started. The flow runs `repair_clock_inverters` ahead of the tree, and it had replaced the inverter that the word clock is created on with clones beside the registers, so the generated clock pointed at a pin that no longer existed. A run of CTS alone on the placed design, without that step, did not crash but built no tree for the word clock: port buffering had put a buffer between the inverter and the output port `word_clock`, and CTS skips a clock net that already holds a buffer, which would have left 887 registers on one inverter.

A hook ahead of CTS (PRE_CTS_TCL) now removes that port buffer and leaves out `repair_clock_inverters`, which has nothing else to do here because the four phase clocks reach their registers without an inverter. The hook stops the flow if the net `word_clock` is not driven by the word clock's own pin. Moving the clock to a buffer inserted after the inverter did not serve, because CTS skipped that net for the same reason.
