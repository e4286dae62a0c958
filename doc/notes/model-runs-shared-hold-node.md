# Model block runs: thresholds on the shared hold node

A search of each sub-ADC's 15 thresholds and its gain on its own hold node was built and run, and not taken, because it costs more than the whole block runs may. For every comparator its deck held the sub-ADC's T/H, its clock buffer and all 15 comparators on the shared hold node, as in rx_sub_adc. The T/H samples the comparator's own tap level from a source behind the buffer's 40 ohm, and every other comparator sees its own tap, so the other 14 decide and kick the hold node as they do in operation. The comparator under search sees its ref difference from sources through the ladder's 400 ohm and 501 fF, and only that difference is moved.

The first strobe is at the tap. The search then widens in steps of 6, 12 and 24 mV until the decision flips, and after that tries the crossing interpolated between the nearest trials on either side. The interpolation uses the latch's differential (sp − sn of the StrongARM) at the latest instant where both trials are still below 50 mV and of their decided signs. A comparator is settled when the crossing lies within 1 mV of a trial, and a search still open after eight strobes stops the bench. The hold-node threshold is the held value at the strobe plus the tap minus the ref crossing, which takes the ref pair as equal to the signal pair. The sub-ADC's gain is the least-squares slope of its 15 taps against its 15 hold-node thresholds, and the parameter file carries the gain times the hold-node thresholds, so that the model, which compares the gain times the held value with them, switches exactly at the hold-node thresholds.

## All comparators at one held level

The search was first made with one held level for all 15 comparators, each bisected through its own refs, as "RP-3 Block-run cost" in the design review of the architecture proposes. It never settled. In a run at tt from a driver outside the product, sub-ADC 0 held -82.8 mV (the level of tap 4) with every ref at that level, and 14 comparators decided high and comparator 8 low. With every ref 6 mV higher, 14 decided low and comparator 8 high. The decisions of the other comparators kick the shared hold node while a marginal one is still deciding, and 14 of them flipping together moved comparator 8's crossing by more than 6 mV. After eight steps 7 of the 8 searches (four sub-ADCs at the levels of taps 4 and 12) were still open. One comparator near its crossing in a strobe is the only case the thresholds of operation describe, so the search above keeps the others at their taps.

## Figures

`signoff sim signoff/seaglass_rx.toml model --corner tt --at wire=1` and the same at ss_hot with the search in place, schematic, seed alder, single noise seed and the static pulse records of that time, against the same bench before it:

| figure | tt before | tt now | ss_hot before | ss_hot now |
|---|---|---|---|---|
| converge_symbols | 28848 | 26800 | 28848 | 28848 |
| offset_residual_mv | 1.048 | 1.075 | 0.7754 | 0.3517 |
| gain_mismatch_pct | 2.444 | 2.182 | 0.8056 | 0.4097 |
| pd_margin_mv | 26.81 | 19.72 | 20.0 | 20 |
| sub-ADC gains | 0.9740 for all four | 0.9665, 0.9660, 0.9606, 0.9720 | 1.0005 for all four | 0.9887, 0.9823, 0.9761, 0.9864 |
| comparator offsets at the taps, σ (largest) | 3.363 mV (8.875) | 3.375 mV (9.963) | 3.501 mV (9.125) | 3.472 mV (10.087) |

The hold-node thresholds moved from those of the isolated comparators by -2.9 to +2.8 mV at tt and by -3.8 to +3.0 mV at ss_hot, most by less than 1.5 mV, without a trend along the ladder. With these thresholds the pd_margin row (at least 20 mV) is missed at tt. The margin fell in one eye only, sub-ADC 1 at +0.1 UI (19.72 mV against 26.88 mV before), where the exact quantisation through the new thresholds lost a code step, and the other seven eyes at tt lie between 29.89 and 36.63 mV. No change to the circuit has been tried for it. Estimates of one crossing from different pairs of trials differ by 0.5 mV in most comparators and by up to 1.3 mV (sub-ADC 0, comparator 2), so the thresholds are resolved to about 1 mV, against 0.25 mV for the isolated bisection before.

## Cost

At tt the search took 188 decks (60, 60, 48, 14, 2, 1 and 1 at steps 1 to 7), and at ss_hot 185. One deck took 3.93 CPU s at tt under `/usr/bin/time` on a lightly loaded core, and a deck of the isolated comparators before took 3.41 s, 1.51 s of it for the operating point. The model bench took 1,243 CPU s (20.7 minutes) at tt against 649 s before, and 1,185 s at ss_hot against 804 s, so the block runs do not meet the 6 CPU minutes a corner of RP-3. The old search took about 210 of the 649 CPU s (36 decks at 3.41 s and seven hold-node decks of about 13 s each, run one at a time), so the new one took about 800 s (4.3 s a deck) in that run, with the machine loaded to about 11 jobs on 8 cores. One strobe a comparator a deck cannot meet the budget at this cost, because 60 decks of 3.9 s already take 3.9 minutes, more than the block runs can spend on everything but the pulse decks (about 2.5 minutes). Fifteen strobes in one transient, the T/H stepping through the taps, gave the same first decisions for sub-ADC 0 but took 64.1 CPU s (4.3 s a strobe) in 2 ps steps, and stopped with "timestep too small" at 95 ps in 10 ps steps, so it saves nothing. Three strobes in one ngspice session, the T/H's source changed with `alter` between transients, took 12.38 CPU s against 3.93 s for one deck, because each transient solves its operating point again.

At ff_cold the clean bench, with two decks at a time, took 232 decks and 1,754 CPU s, and printed converge_symbols 32944, offset_residual_mv 1.324, gain_mismatch_pct 1.645 and pd_margin_mv 37.36 (34992, 1.112, 2.236 and 36.58 in the last CI run), with gains of 0.9334, 0.9299, 0.9239 and 0.9346 and comparator offsets at the taps of σ 3.324 mV (largest 9.589 mV).

The longer search also lengthens each bench that makes the block runs. At ff_cold a deck took about 6.7 s of wall time with one deck at a time, and the model bench under the planted ladder_offset_complement fault ran into its 30 minutes that way, at step 4 of the search. With two decks at a time the same faulted bench finished in 16.9 minutes of wall time (1,756 CPU s) and still moved the convergence row: 131,072 symbols with the time-out flag set, against at most 65,536 (`signoff sim signoff/seaglass_rx.toml model --corner ff_cold --at wire=1` on a copy with tests/faults/ladder_offset_complement.patch and `make netlist`).

## Outcome

The block runs keep the search of the isolated comparators and the gain of sub-ADC 0 for all four, so the model's thresholds leave out the kick of the other 14 decisions on the shared hold node, and the per-sub-ADC gains of RT-6 are not given to the model yet. A search that costs about what the bisection of the isolated comparators costs is still to be found.
