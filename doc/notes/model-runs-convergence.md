# Model block runs: operating points and search ranges

The ladder and comparator decks of the model's block runs never reached an operating point without stepping, and a fresh .op of the ladders with gmin stepping took about 3 s for each of the 29 trim states. The trim states are now one DC sweep of a state index that drives the lines through B-source tables, which took the ladders from 136 s to 9 s, and the comparator deck uses source stepping with ngspice's default as the fallback.

The first comparator search bracket of ±32 mV failed at ss_hot, where the seed's largest comparator offset is 25 mV, and the first hold-node bracket of ±8 mV failed because the sub-ADC's thresholds at the hold node lie further out than the comparators' own (gain 0.95 at tt). The brackets are now ±64 mV in nine steps to 0.25 mV and ±20 mV in seven steps.
