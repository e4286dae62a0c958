# Model block runs: operating points and search ranges

The ladder and comparator decks of the model's block runs never reached an operating point without stepping, and a fresh .op of the ladders with gmin stepping took about 3 s for each of the 29 trim states. The trim states are now one DC sweep of a state index that drives the lines through B-source tables, which took the ladders from 136 s to 9 s, and the comparator deck uses source stepping with ngspice's default as the fallback.

The first comparator search bracket of ±32 mV failed at ss_hot, where the seed's largest comparator offset is 25 mV, and the first hold-node bracket of ±8 mV failed because the sub-ADC's thresholds at the hold node lie further out than the comparators' own (gain 0.95 at tt). The brackets are now ±64 mV in nine steps to 0.25 mV and ±20 mV in seven steps. The comparator search has since started from ±16 mV, with ±64 mV kept for a sub-ADC whose threshold lies outside it (design note "Model block runs: search cost").

## Operating points under the faults

Two of the planted faults gave no figure in CI, because a block run stopped instead of deciding. With the trim decoder's sign bit left uninverted, the ladders' sweep at ff_cold lost the bias loop between two low gain codes with every offset element off (state 65.5, "trouble with node iref"), and gmin stepping, source stepping and ngspice's transient fallback all failed. With the ladder's offset switches on their complements, the second comparator search step at ss_hot found no operating point, although its taps and inputs were within 1 mV of the clean run's, which converged. ngspice's transient fallback steps in 100 ns by default, so it stops at once on these decks.

The ladder sweep now steps in sixteenths of a state and is rerun once in thirty-seconds where that fails. The faulted ff_cold sweep converged in sixteenths in 67 s. The clean alder sweep took 74 s in sixteenths against 247 s in eighths at ff_cold, where eighths needed gmin stepping at many points, and 71 s against 53 s at tt, and its taps at every state moved by at most 52 nV. A strobe deck whose source and gmin stepping both fail now takes its operating point from a 3 ns transient in 2 ps steps (`optran 0 0 0 2p 3n 0`), which found the faulted deck's point in 63 s. On the nine clean comparator decks of the CI run at ss_hot it gave the same 60 decisions as the stepped operating point in the first four steps, and 2, 4, 5, 15 and 17 decisions of 60 flipped in steps 5 to 9, where the test inputs lie within 4 to 0.25 mV of the thresholds. Those rates match a threshold shift of about 0.1 mV, which comes from the latches starting in another state, and the search resolves 0.25 mV. The stepped operating point stays first, so the figures of a run that converges are unchanged.
