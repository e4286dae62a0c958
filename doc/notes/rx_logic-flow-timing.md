# Logic: timing in the kit's flow

The first run of the logic through the OpenROAD flow on ASAP7 misses setup by far at both Liberty corners, with the 5 % derate. Before the clock tree, with wires estimated from the placement, the worst paths of run `/tmp/h3/run1` were these:

| path | budget | slow corner slack | fast corner slack |
|---|---|---|---|
| capture of sub-ADC 1 (ph2) to `retime.late1` (ph0) | 250 ps | −0.58 ns | −0.16 ns |
| capture of sub-ADC 2 (ph3) to `retime.code2_ph1` (ph1) | 250 ps | −0.57 ns | −0.15 ns |
| word clock, registers through the equaliser to the sequencer | 2 ns | −8.3 ns | −2.9 ns |

The capture hops hold the bubble correction and the count of 15 ones between two phases 250 ps apart. The count alone is a chain of about ten full and half adders, some 0.8 ns at the slow corner and 0.5 ns at the fast one after a register's 90 ps. The word-clock path runs from a tap register through the equaliser's products, the look-ahead decisions of the 16 symbols, the coarse errors and the peaking score into the sequencer's snapshot registers in one cycle, about 13.7 ns at the slow corner before placement.

On the routed design of the bench run `/tmp/h3/flow_1` (revision 2beda50, no setup repair, extracted wires, one corner loaded at a time) the worst setup slack is −17.03 ns at the slow corner and −7.07 ns at the fast one, and the worst hold slack +0.055 and +0.025 ns.

The flow cannot recover either miss. The repair's iterations gained about 0.1 ns in 30 iterations on the word-clock path (design note "Flow: timing repair on a design that misses by several periods"). The fix is in the RTL: the count of ones must move behind the ph0 register (the thermometer code retimed into ph0 as 15 bits, then counted with a whole 500 ps), and the word-clock logic must be cut into pipeline stages of less than 2 ns at the slow corner, for example after the equaliser's sums, after the decisions and before the score and the vote sums. The RTL is not changed in this run, so the flow's slack rows stay failed.
