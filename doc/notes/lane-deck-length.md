# Lane: deck length and cost

The lane deck ran to 26.9 ns with three co-simulated copies of the whole logic, because the logic's checker counts a word 3.875 ns after its last symbol was sampled and the deck had to run until the tenth judged word was counted. It cost about 31 CPU minutes at tt and 41 at ss_cold, against at most 24 at tt and 32 at any corner.

## Design

The deck now holds only what captures. Each of the three copies (capture on the rising edge of ph k+1, and that edge moved 150 ps early and late) is the logic's own `rx_capture` module for the four sub-ADCs on its own phases, co-simulated with Icarus in d_cosim behind the 60 comparator bridges, and it logs every thermometer word that its flops took with the time of the edge. After the deck, the three logs are replayed through the whole logic in Icarus. Each replayed copy starts warm through its register bus during a burst of fast clocks, runs on the same phases as its capture copy, and sees each captured word 60 ps ahead of the edge that took it, so its own capture flops take exactly what the deck's took. Its FFE, DFE and PRBS checker then decide and count the bits, and the logic's latency costs no transistor time.

| item | value |
|---|---|
| judged words | 8 (128 symbols, 256 bits), the first starting on sub-ADC 0 |
| sync symbols ahead of the first judged word | 12, sampled 1.0 ns or more after the deck starts |
| first judged sample | 1.5 ns or more after the deck starts |
| end of the deck | 0.7 ns after the last judged sample |

The late copy takes the symbol after the last judged one 650 ps after that symbol's sample, and the last judged symbol's decision needs it, which sets the 0.7 ns. The bench fails when any copy's log lacks a symbol of the judged words or of the word ahead of them, and when a capture lies off the symbol grid. The energy and the ripple are measured over the 128 judged symbols, from the first judged sample to one UI after the last.

A d_cosim model adds no time points for its Verilog events: a deck of one RC with the capture copies behind 60 bridges took 6,674 points over 20 ns with 3 ps steps, exactly as many as without them.

## Result

Each corner was run with `signoff sim signoff/seaglass_rx.toml lane --corner CORNER --at wire=1` under `/usr/bin/time`, on the schematic with seed alder, with 10 to 14 runs of other work on the 8 cores. Every deck ran to 19.46 ns on 3 ps steps with trtol kept at 7 (design note "Lane: time step at ff_cold"). The deck's CPU time was read from its ngspice process every 5 s, and the bench's is the whole command's user and system time (block runs, training, deck and replay).

| corner | errors / bits | early / late | eye_min_mv | energy_pj_per_bit | ripple_mvpp | lane deck (CPU min) | whole bench (CPU min) |
|---|---|---|---|---|---|---|---|
| tt | 0 / 256 | 0 / 0 | 43.12 | 0.5849 | 29.65 | 24.2 | 33.1 |
| ff_cold | 6 / 256 | 6 / 6 | 42.49 | 0.6295 | 29.87 | 21.1 | 29.4 |
| ss_cold | 3 / 256 | 3 / 3 | 34.76 | 0.4549 | 29.40 | 25.2 to 27.0 | 37.6 |

The same tt bench with trtol cut to 1 by the bridges took 18.9 CPU minutes in its deck and 27.8 in all, with the same figures to within 0.01 mV of eye and 0.1 % of energy. The ss_cold deck was read at 1,509 CPU seconds a few seconds before it ended after 1,622 s of wall time, hence the range.

The CPU time of a deck moves with the load on this machine by more than a fifth. Run again outside the bench under `/usr/bin/time`, beside the same deck at the default trtol, the tt deck with trtol at 7 took 22.1 CPU minutes (8,393 time points, 31,389 Newton iterations), and the block runs, training and replay of the tt bench take about 8.9 (the bench's CPU time less its deck's, 8.9 and 9.0 minutes in the two tt runs). The tt bench then comes to about 31 CPU minutes, within the 32 allowed, but the one whole tt run with trtol at 7 measured 33.1, above it, and its deck 24.2, just above the 24 allowed. The ss_cold deck, at 25 to 27 CPU minutes, is within the 32 allowed at any corner.

The ripple of the rail, package and aggressor alone, with the lane's average current drawn as a DC load (13.35 mA at tt, from the lane's energy of the earlier CI run at each corner) over the same window, is 29.75 mVpp at tt, 29.09 at ss_hot, 29.48 at ss_cold, 29.58 at ff_hot and 30.02 at ff_cold, inside the 27 to 33 mVpp that the lane now checks. The aggressor keeps its single edge.
