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

## Pipelined revision, not merged

A pipelined revision of the logic (revision b46bbc6, which is not in the main line) retimes the 15-bit thermometer codes into ph0 flop to flop and counts them after the word-clock register, runs the equaliser in five word-clock stages with the DFE loop closed inside one of them as a prefix tree of decision maps, adds the checker's counts a word late, and works out the acquisition's quotients one bit a word. Its bit-true copy follows it, and the trainer compares every word with 0 differences. After the flow's clock tree stage (`tclsh flow/flow.tcl WORK 2 cts` at 50 % utilisation, placement-estimated wires, routing not run) the worst setup slack was −3.20 ns at the slow corner and −0.48 ns at the fast one (run `/tmp/h1/flow4`, revision a22e198), against −15.70 and −6.40 ns routed on the main line. The worst path left is the peaking score's word sum and its comparison with the best score into the sequencer, which needs a cut of its own, and the adaptation step into the registers (−1.0 ns), the sequencer's counters (−0.8 ns), the checker's counts (−0.73 ns) and the FFE sums (−0.69 ns) each need another stage or more margin.

The five-word delay first biased the tap votes, because the five words in the pipeline at a tap step were equalised with the old taps, and c_post settled at −1. Leaving out the tap votes of the five words after any change of the taps brought the model bench at tt back to a gain mismatch of 1.091 % and a pd_margin of 20.00 mV on the old opening (revision 82f113d). The logic bench still fails its hold case there, with sub-ADC 2's gain walking 1.544 codes in the slow gear, and the trainer's slow-gear test fails with 1.596 codes. Main's own logic walks the same gain two codes on the trainer test's file, inside the slow gear's dead band of the pending item logic_gain_kick, so the walk is the gain loop's and not the pipeline's. The revision is held back until the hold case passes, because the logic bench's row is met on the main line.
