# rx_cml_buffer follower slew into the real load

Each follower was loaded by a sink at 55 times the bias current (about 0.97 mA), and the real load is about 0.78 pF a side at tt and ss_cold (two tracking T/Hs with their 15 comparators, the holding T/Hs and 8 fF of wire). A falling output can only discharge at the sink current, about 1.25 mV/ps, so a full-swing step of 125 mV a side slews for most of a UI. On the buffer bench with the real load and the rail's dip, the ss_cold step of -120 mV to +120 mV settles to 2 mV in 150 ps rising and 162 ps falling, and one UI after the input crossing the output is still 5.3 mV and 6.3 mV short (8.2 mV at the hold node). These figures are from ngspice on this bench with the header that `signoff sim signoff/seaglass_rx.toml buffer --corner ss_cold` writes and the netlist of the schematic before this change.

More static sink current would cost about 2.5 mA a side for the slope that a 30 ps input edge asks, against 0.39 mA of room in the energy row.

## Fix tried

In the change tried, the sink is driven by the follower's own current. Each follower drain is fed from vdd through 60 ohm × rfac, and that drain is coupled to the gate of the same side's sink through 50 fF × cfac. The sink gate rests on the bias mirror through 40 kohm × rfac, so the static sink current is unchanged. When the output must fall, the follower's current drops, its drain rises and lifts the sink gate, and the sink pulls harder. When the output rises, the follower's drain falls and the sink lets go. At rest the follower carries the sink current, so the drain does not move and the gain has no low-frequency step. That loop also lowers the output impedance above about 30 MHz (48.5 ohm to 28.5 ohm at ss_cold).

Coupling the sink gate from the opposite side's CML drain was considered first. That path raises the gain above the coupling corner by about half of the follower gain, so a step leaves a tail with the 40 kohm time constant of several nanoseconds.

The 60 ohm costs about 65 mV of follower drain headroom at rest. Larger values (100 to 150 ohm) gave more loop gain but rang with the degeneration peaking (see the note on the degeneration overshoot), and a smaller follower (320 fins) lost gain and raised compression to 3.9 % at ss_cold.

## Results

Figures below are at the buffer output, the error taken one UI (125 ps) after the input's 50 % crossing, with the rail at 639.8 mV at the crossing at ss_cold. The after figures at ss_cold come from the signoff command itself, on the schematic with its estimated wire loads (0.15 fF × cfac a net in the cell, 8 fF × cfac of output wire and 6 fF × cfac × wire of hold wire in the bench). The design study behind the sizes ran the same deck with each slice's 15 comparators replaced by 340 fF × cfac a side, which matches the real load at tt (777 fF against 775 fF) and overstates it by 12 % at the slow corners.

| corner | settle rise / fall, before | settle rise / fall, after | error at 1 UI, before | error at 1 UI, after |
|---|---|---|---|---|
| ss_cold, real load | 150 / 162 ps | 127 / 117 ps | 5.3 / 6.3 mV | 2.08 / 1.68 mV |
| ss_hot, real load | 169 / 180 ps | transient failed at its first step | 7.3 / 8.2 mV | transient failed at its first step |
| ss_cold, stand-in | 172 / 188 ps | 87 / 88 ps | 8.7 / 10.3 mV | 1.5 / 1.1 mV |
| ss_hot, stand-in | 187 / 200 ps | 135 / 138 ps | 10.8 / 12.0 mV | 3.0 / 3.2 mV |

On the real load ss_cold settles a falling step within the UI and a rising step 2 ps after it, with 0.22 dB of peaking at the hold node, because the stand-in overstated the slow-corner load and 30 fF of degeneration is a little much there. ss_hot still misses the UI. There the limit is the pair's drain bandwidth (7.7 GHz at the output), not the output stage, as described in the note on the degeneration overshoot.

## rx_bias replica

rx_bias's common-mode replica (Rreplica, Mreplicatail, Mreplicafollow, Mreplicasink) models a follower whose drain sits on vdd. With that change the buffer's follower drain would sit about 65 mV lower, which moves the follower's gate-source voltage by a few millivolts through DIBL. To keep vcm tracking, the replica follower's drain would take a resistor of 60 ohm × rfac times the follower ratio (440 to 6 fins, about 4.4 kohm × rfac), and its sink needs no change because the sink's static current is unchanged.

## Output stage for the real load

The schematic now has followers and sinks of 165 fingers (three times the old 55), a pair and tail at twice their old width and current with the load and degeneration resistors at half (325 and 360 ohm), a 60 fF degeneration capacitor, and the T/H switch at 672 fins. It was reached in three attempts, listed below. Every figure in this section comes from `signoff sim signoff/seaglass_rx.toml buffer --corner C` (with `--at wire=2` where the table says so), or from the track_hold bench in the same way, on the schematic at the commit named, with its estimated wire loads. Before the change the buffer settled in 150 / 162 ps at ss_cold and 169 / 180 ps at ss_hot, drew 2.85 mA at tt, and the T/H tracked at 8.37 GHz at ss_cold and 6.16 GHz at ss_hot.

| attempt, commit | corner, wire | settle rise / fall | error at 1 UI rise / fall | hold-node bandwidth | peaking | track_bw |
|---|---|---|---|---|---|---|
| 1, 3e704de | ss_cold, 1 | 148.0 / 145.4 ps | 10.95 / 10.31 mV | 12.40 GHz | 2.81 dB | 12.39 GHz |
| 1, 3e704de | ss_hot, 1 | 131.9 / 127.8 ps | 3.30 / 2.58 mV | 12.50 GHz | 1.56 dB | 12.52 GHz |
| 1, 3e704de | tt, 1 | 124.8 / 125.2 ps | 1.94 / 2.07 mV | 13.36 GHz | 2.21 dB | |
| 2, 40a3d24 | ss_cold, 1 | 128.7 / 123.0 ps | 2.53 / 1.67 mV | 13.48 GHz | 1.50 dB | 13.45 GHz |
| 2, 40a3d24 | ss_cold, 2 | transient failed at its first step | | | | |
| 2, 40a3d24 | ss_hot, 1 | 115.8 / 107.9 ps | 1.39 / 0.60 mV | 13.07 GHz | 0.44 dB | 13.10 GHz |
| 2, 40a3d24 | ss_hot, 2 | 117.3 / 109.1 ps | 1.49 / 0.70 mV | 12.78 GHz | 0.39 dB | |
| 2, 40a3d24 | tt, 1 | 109.6 / 109.3 ps | | 14.22 GHz | 1.06 dB | |
| 3, 5e60617 (old bench) | ss_cold, 1 | transient failed at its first step | | | | |
| 3, 9bde239 | ss_cold, 1 | 121.4 / 112.9 ps | 1.74 / 0.82 mV | 14.85 GHz | 1.18 dB | 14.82 GHz |
| 3, 9bde239 | ss_cold, 2 | 123.2 / 114.3 ps | 1.87 / 0.96 mV | 14.55 GHz | 1.11 dB | |
| 3, 9bde239 | ss_hot, 1 | 106.8 / 95.9 ps | 1.28 / 0.47 mV | 13.96 GHz | 0.17 dB | 14.00 GHz |
| 3, 9bde239 | ss_hot, 2 | 107.9 / 96.4 ps | 1.33 / 0.51 mV | 13.62 GHz | 0.13 dB | |
| 3, 9bde239 | tt, 1 | 101.4 / 100.3 ps | 0.52 / 0.39 mV | 15.65 GHz | 0.78 dB | |

The buffer draws 7.35 mA at tt in attempt 1, 7.64 mA in attempt 2 and 7.92 mA in attempt 3 (ibuf_ma), so attempt 3 is 5.07 mA above the 2.85 mA of before, against the 7 mA allowed. The output common mode is 0.281 V at tt and 0.267 to 0.268 V at the slow corners in every attempt (vout_cm), which is 0.4 × vdd as before. The followers and sinks were scaled together and the pair's load and tail together, so every current density and resistor drop is unchanged, and rx_bias's replica needs no new size (its size note now names the 325 ohm load). The bias bench (`signoff sim signoff/seaglass_rx.toml bias --corner C` at every corner, commit 9bde239) gives the replica's vcm within 0.19 to 0.65 mV of the real buffer's output common mode (vcm_error_mv), as on f49d42c, and its error under 500 MHz rail ripple falls from 3.43 to 2.66 mV at ss_hot.

### Attempt 1: followers and sinks at 165 fingers

The followers and sinks were tripled and the switch raised from 448 to 672 fins with its dummies at half of it. The T/H reaches 12.39 GHz at ss_cold and 12.52 GHz at ss_hot, so the bandwidth row is met. The step still misses the UI at both slow corners, and at ss_cold it is barely faster than before. The falling output now slews at about three times the old rate, but in hand runs on a copy of the deck every step overshoots by about a tenth of its swing and then decays over about 50 ps. Three times the follower puts three times the gate capacitance on the pair's 650 ohm drains, and a follower driven from that resistance into 0.8 pF has an inductive output impedance. With a 30 fF degeneration capacitor the step settled almost as slowly, so the degeneration zero is not the cause.

### Attempt 2: the pair at 1.5 times its current

The pair and its tail were made 1.5 times wider (360 and 225 fins a side) at the same current density, and the load and degeneration resistors were cut to two thirds (433 and 480 ohm), so the gain, the drain voltage and the headroom are unchanged. The degeneration capacitor stayed at 50 fF. The lower source resistance damps the followers, and ss_hot settles in 116 / 108 ps. At ss_cold a falling step settles within the UI, but a rising one takes 128.7 ps. At ss_cold with wire = 2 the transient failed at its first step.

### Transient failure at the first step

The failure is the one met by the sink driven by the follower's current (see above). The operating point passes, and the transient then stops within 2 fs ("Timestep too small", trouble at vsweepn#branch, vinp#branch or vtrackn#branch). The failing runs warned of a singular matrix at internal nodes of the T/H dummies (for example n.xtrack1.xhold.nm4#di) and needed gmin stepping for their operating point, as most passing runs did too. The dummy's drain and source are both on the hold node and its channel is off while its slice tracks, so its internal nodes hang on the 1 Tohm shunts of `.options rshunt` alone. Which sizes and corners failed changed with small changes elsewhere (attempt 2 ran at ss_cold with wire = 1 and failed with wire = 2, and the pair at twice its current failed at ss_cold with wire = 1).

In hand runs on copies of the failing decks, the transient started at 1 Gohm and at 100 Mohm shunts, with figures that agree within 0.01 ps, while 10 Gohm shunts and a device gmin of 1e-10 S helped only some of the decks. The bench now uses 1 Gohm shunts, which hold a hold node for 0.4 ms, far beyond the deck's 2 ns. With 1 Gohm in a copy of the attempt-2 deck at ss_cold, the settling agrees with the signoff run at 1 Tohm within 0.001 ps. No other bench was changed.

### Attempt 3: the pair at twice its current

The pair and tail are twice their old width (480 and 300 fins a side) at twice the current, the load and degeneration resistors are at half (325 and 360 ohm), and the degeneration capacitor is 60 fF, which puts its zero near 7.4 GHz. On the old bench (commit 5e60617) the transient failed at ss_cold at its first step. On the bench with 1 Gohm shunts (commit 9bde239) every step settles within the UI at both slow corners and both wire factors, the slowest being a rising step at ss_cold with wire = 2 in 123.2 ps. The pair's input capacitance rises from 7.6 fF with the old pair (attempt 1) to 14.8 fF at ss_cold (16.0 fF at tt), against the 10 fF with which the CTLE bench loads the CTLE. The CTLE bench and the lane have not been run with it.

## Status

Attempt 3 is in the schematic. On the buffer bench it settles a full-swing step of both polarities within the UI at ss_cold and ss_hot at wire = 1 and 2, the T/H tracks above 12 GHz at both slow corners, and the buffer draws 5.07 mA more at tt than before. The lane and the CTLE bench have not been run with it, and the lane's energy row should be checked, since 5.07 mA is about 0.22 pJ/bit at 0.70 V and 16 Gb/s. That keeps the 0.9 pJ/bit row on the block sum and loses the 0.6 pJ/bit stretch row, as the design review expected.

## Lane and CTLE with the new output stage

The CTLE bench now loads each peaking code with a real rx_cml_buffer on its own supply, in place of 10 fF a side. At tt its peaking rises by 0.04 to 0.05 dB at every code and its gain and current are unchanged (`signoff sim signoff/seaglass_rx.toml ctle --corner tt`, before on f49d42c and after on 7ddced8).

The lane on revision 7ddced8 (`signoff sim signoff/seaglass_rx.toml lane --corner C`, and the margin scan at ss_hot and ff_hot) carries PRBS7 without error at all five corners and at wire = 2 at both slow corners, with the capture moved by 150 ps either way. Its smallest eyes are 55.48, 44.75, 53.66, 49.06 and 62.48 mV at tt, ss_hot, ss_cold, ff_hot and ff_cold, against 50.47, 43.27, 47.75, 48.12 and 58.27 mV in the CI run of 661a68d, and the model's eye and margin lie within 5.5 % of the lane's at every corner. The lane draws 0.8029 pJ/bit at tt against 0.5849 before.

