# rx_track_hold: tracking bandwidth on the real load

The track_hold bench now drives the T/H from the real rx_cml_buffer and loads it as the lane does. The buffer takes its input at the CTLE output common mode of 0.5 V and its bias from rx_bias, and carries 8 fF·cfac of wire a side. Four slices hang on its outputs, each a T/H with its hold wire (6 fF·cfac·wire a side) and 15 rx_comparator instances in reset, their references on rx_bias's vcm. Each slice's clocks come from its own rx_clock_buffer, driven by four bench phases 125 ps apart (50 Ω, 25 ps edges, 2 GHz, 50 % duty), and each slice's ckr is the ck of the slice before it, as in the lane. For the AC run the phases sit at their DC values, which put slice 0 (under test) and slice 1 in track and slices 2 and 3 in hold. Every figure below is from the schematic with the estimated wire loads (0.15 fF a net inside each cell, and the bench wires above).

| figure | definition |
|---|---|
| track_bw_ghz | -3 dB of the differential hold node of slice 0 against the buffer's differential input |
| buffer_bw_ghz | -3 dB of the buffer's differential output, same run |
| switch_bw_ghz | -3 dB of the hold node against the buffer's output |
| buffer_delay_ps, switch_delay_ps | phase delay at 1 GHz of the buffer (input to output) and of the switch (output to hold node), the low-frequency Elmore split of the time constant |
| input_cap_ff | imaginary part of (ip - in) / (vp - vn) over 2πf at 1 GHz, into slice 0 |

The input capacitance defined this way is the capacitance a side to the differential ground. It is 382 to 386 fF at wire = 1 over the corners, in line with the 383 fF that the design review gives for the real comparators (section RT-4).

## Failure

The T/H tracks at 6.2 GHz at ss_hot and 8.4 GHz at ss_cold against the 12 GHz it must have at the slow corners. The switch is not what limits it. At ss_hot the buffer takes 23.7 ps of the 31.9 ps phase delay and the switch 8.2 ps (74 and 26 %), and at ss_cold 16.6 and 7.4 ps (69 and 31 %). The buffer alone, with its wire and no slices (a hand run of the bench's AC part with the slices taken out), has a phase delay of -13.2 ps at ss_hot (-20.8 ps at ss_cold), because of the zero of its source degeneration, so the followers driving the two tracking slices and the two holding switches cost about 37 ps at ss_hot. An ideal switch would leave about the loaded buffer's own 7.0 GHz.

The figures come from `signoff sim signoff/seaglass_rx.toml track_hold --corner C --at wire=W`, before on commit 5a8b953 (the first reset) and after on this reset. The ss_cold runs of the first reset failed at their operating point (design note "rx_track_hold: reset of the hold node").

| corner, wire | track_bw, before / after | buffer_bw | switch_bw | buffer / switch delay | input_cap |
|---|---|---|---|---|---|
| tt, 1 | 8.82 / 8.76 GHz | 9.56 GHz | 27.7 GHz | 17.5 / 5.8 ps | 383.9 fF |
| ss_hot, 1 | 6.20 / 6.16 GHz | 7.02 GHz | 19.5 GHz | 23.7 / 8.2 ps | 385.9 fF |
| ss_cold, 1 | failed / 8.37 GHz | 9.39 GHz | 21.8 GHz | 16.6 / 7.4 ps | 385.0 fF |
| ff_hot, 1 | 7.83 / 7.77 GHz | 8.25 GHz | 32.8 GHz | 20.4 / 4.9 ps | 385.5 fF |
| ff_cold, 1 | 9.71 / 9.66 GHz | 10.14 GHz | 37.0 GHz | 15.6 / 4.4 ps | 384.9 fF |
| ss_hot, 2 | 5.92 / 5.88 GHz | 6.68 GHz | 19.0 GHz | 24.6 / 8.5 ps | 395.6 fF |
| ss_cold, 2 | failed / 8.09 GHz | 9.10 GHz | 21.2 GHz | 17.6 / 7.6 ps | 394.8 fF |

The columns after the first are after the change. The new reset device adds about 1.6 fF a side and costs 0.04 to 0.06 GHz.

## Switch and hold capacitor

The switch was swept at 16 fins a finger with the dummies at half its fins and the reset of the design note "rx_track_hold: reset of the hold node". These are hand runs of the bench's AC part on copies of the leaf netlists with the fingers changed, wire = 1.

| switch fins | hold capacitor | track_bw ss_hot | buffer / switch delay ss_hot | track_bw ss_cold | input_cap ss_hot |
|---|---|---|---|---|---|
| 448 | 5 fF | 6.16 GHz | 23.7 / 8.2 ps | 8.37 GHz | 385.9 fF |
| 672 | 5 fF | 6.44 GHz | 25.3 / 5.6 ps | 8.52 GHz | 400.1 fF |
| 896 | 5 fF | 6.38 GHz | 26.9 / 4.3 ps | 8.38 GHz | 414.0 fF |
| 1344 | 5 fF | 5.95 GHz | 29.9 / 3.0 ps | 7.88 GHz | 441.6 fF |
| 448 | 0 | 6.33 GHz | 23.2 / 8.1 ps | | 380.2 fF |

Each extra 224 fins adds about 14 fF a side to every slice's input, tracking or not, so what the switch gains the buffer loses. A 672-fin switch buys 4.6 % at ss_hot. In the clocked run at ss_hot it slows the ck fall from 18.2 to 23.5 ps (20 to 80 %) and delays ck by 5.4 ps, and it moves the gain error from -1.06 to -2.54 %, the droop from 0.61 to 1.37 mV and the common-mode pedestal from -2.2 to -6.4 mV. Its 4 % more input capacitance also lengthens the followers' slew by about 4 % (design review, section RT-2). The switch therefore stays at 448 fins. Removing the 5 fF hold capacitor buys 2.8 %, and it would add about 1.3 % to the strobe kick, which misses its row already, so it stays.

## What the buffer would need

The followers and their sinks were scaled in a copy of the buffer's netlist (hand runs, AC part, ss_hot, wire = 1). Their current scales with them, about 0.97 mA a side today.

| followers and sinks | switch fins | track_bw ss_hot | buffer_bw | buffer / switch delay | track_bw ss_cold |
|---|---|---|---|---|---|
| 55 fingers (today) | 448 | 6.16 GHz | 7.02 GHz | 23.7 / 8.2 ps | 8.37 GHz |
| 110 fingers | 448 | 11.03 GHz | 13.08 GHz | 8.3 / 8.2 ps | |
| 110 fingers | 672 | 11.57 GHz | 12.50 GHz | 9.1 / 5.6 ps | 11.92 GHz |
| 110 fingers | 896 | 11.67 GHz | 12.20 GHz | 9.9 / 4.3 ps | 11.91 GHz |
| 165 fingers | 448 | 11.89 GHz | 13.95 GHz | 4.8 / 8.2 ps | |
| 165 fingers | 672 | 12.52 GHz | 13.49 GHz | 5.4 / 5.6 ps | |

With twice the followers the switch's share of the delay is half, and from there the switch is worth enlarging. The buffer must bring its output resistance into the real load down by about three times (followers of three times today's transconductance reach 12.5 GHz with a 672-fin switch at ss_hot), or reach the same with a faster output stage. Three times the follower current is about 3.9 mA more, which the energy row can carry (0.9 pJ/bit) but the stretch row (0.6 pJ/bit) can't. Once the buffer's output stage is settled, you should rerun the switch sweep above on it and take 672 fins if the switch's share is near half, and rerun the clock_buffer bench with the larger gate.

## With the faster output stage

The schematic now has the followers and sinks at 165 fingers, the pair at twice its old current with its load and degeneration at half (design note "rx_cml_buffer follower slew into the real load"), and the switch at 672 fins (16 fins by 42) with its dummies at 336 fins. The reset nets reset, ckrb and nor_mid now carry their wire load times the wire factor, as the T/H's other nets do. These figures are from `signoff sim signoff/seaglass_rx.toml track_hold --corner C` on the schematic at the commit named, wire = 1.

| attempt, commit | corner | track_bw | buffer_bw | switch_bw | buffer / switch delay | input_cap | reset residual |
|---|---|---|---|---|---|---|---|
| 1, 3e704de (165-finger followers, 672-fin switch) | ss_hot | 12.52 GHz | 13.49 GHz | 28.7 GHz | 5.4 / 5.6 ps | 400.1 fF | 0.60 mV |
| 1, 3e704de | ss_cold | 12.39 GHz | 13.05 GHz | 32.0 GHz | -0.2 / 5.0 ps | 399.4 fF | 0.28 mV |
| 2, 40a3d24 (and the pair at 1.5 times its current) | ss_hot | 13.10 GHz | 14.56 GHz | 28.7 GHz | 8.8 / 5.6 ps | 400.1 fF | 0.59 mV |
| 2, 40a3d24 | ss_cold | 13.45 GHz | 14.48 GHz | 32.0 GHz | 5.1 / 5.0 ps | 399.4 fF | 0.28 mV |
| 3, 9bde239 (the pair at twice its current) | ss_hot | 14.00 GHz | 16.08 GHz | 28.7 GHz | 8.7 / 5.6 ps | 400.1 fF | 0.60 mV |
| 3, 9bde239 | ss_cold | 14.82 GHz | 16.30 GHz | 32.0 GHz | 5.1 / 5.0 ps | 399.4 fF | 0.27 mV |

The row of at least 12 GHz at the slow corners is met from attempt 1 on, and the switch now takes 40 to 50 % of the low-frequency delay, as the hand runs above predicted. The larger switch costs what the sweep above found. At ss_hot the ck fall is 23.7 ps (20 to 80 %) against 18.2 ps, the gain error -3.3 % against -1.06 %, and the droop 1.40 mV against 0.61 mV. No row holds these figures, and the lane has not been run with them.

With the larger switch the clock_buffer bench, whose switch and dummy gates now match the T/H at 672 and 336 fins, gives these figures (`signoff sim signoff/seaglass_rx.toml clock_buffer --corner C`, before on f49d42c and after on 40a3d24):

| corner | ck fall, before / after | ckc delay after ck falls, before / after | ck to ckb skew, before / after | iclk, before / after |
|---|---|---|---|---|
| tt | 12.0 / 16.1 ps | 24.9 / 20.2 ps | 0.68 / 0.72 ps | 268 / 301 uA |
| ss_hot | 16.1 / 21.1 ps | 40.0 / 34.6 ps | 3.55 / 4.01 ps | 267 / 294 uA |
| ss_cold | 14.4 / 18.9 ps | 36.6 / 31.7 ps | 2.99 / 3.34 ps | 264 / 291 uA |
| ff_hot | 10.7 / 14.6 ps | 17.2 / 12.6 ps | 1.38 / 2.12 ps | 279 / 320 uA |
| ff_cold | 9.5 / 13.0 ps | 15.8 / 11.5 ps | 1.45 / 2.20 ps | 276 / 317 uA |
| ss_hot, wire = 2 | 20.7 / 25.8 ps | 39.0 / 33.6 ps | 8.87 / 9.38 ps | 305 / 332 uA |
| ss_cold, wire = 2 | 18.7 / 23.2 ps | 35.6 / 30.6 ps | 7.79 / 8.19 ps | 302 / 329 uA |

The ckc delay shrinks by about 4.5 ps at every corner, because ck falls later through its midpoint while ckc is unchanged. It stays inside the 20 to 40 ps window at tt and the slow corners (20.2 ps at tt), and the fast corners, which fell below 20 ps already (design note "rx_clock_buffer ckc delay over corners"), fall further to 11.5 and 12.6 ps. The clock buffer's own energy rises by about 33 uA a buffer at tt.

The sub_adc bench (`signoff sim signoff/seaglass_rx.toml sub_adc --corner C`, before on f49d42c and after on 40a3d24, whose T/H, comparator, ladder, clock buffer and bias netlists are those of 9bde239) gives these figures. Every last latch still comes before the reset, and the hold kick still misses its 2 mV row at every corner.

| corner | hold kick, before / after | last latch after ck falls, before / after | reset after sampling, before / after |
|---|---|---|---|
| tt | 18.61 / 19.23 mV | 62.2 / 57.7 ps | 119.2 / 117.0 ps |
| ss_hot | 3.14 / 2.67 mV | 80.5 / 75.6 ps | 118.9 / 116.8 ps |
| ss_cold | 8.37 / 7.52 mV | 73.8 / 69.0 ps | 119.3 / 117.3 ps |
| ff_hot | 33.57 / 33.76 mV | 58.2 / 50.7 ps | 119.0 / 116.4 ps |
| ff_cold | 34.24 / 34.71 mV | 51.3 / 47.1 ps | 119.1 / 116.8 ps |

The reset leaves 0.60 mV of 250 mV at ss_hot and 0.27 mV at ss_cold (track_hold bench, 9bde239), against 0.39 and 0.20 mV with the 448-fin switch.

## Bench

The bench takes 129 to 160 CPU seconds a corner (`/usr/bin/time` on `signoff sim`), above the 2 minutes aimed at. The 60 comparators dominate. Each of the two operating points needs gmin stepping, about 24 s at tt, and the clocked run takes about 100 s. A subcircuit multiplier on one comparator is not a substitute, because in this ngspice it gave 148 fF in place of 382 fF. The transient's step was raised from 1 to 2 ps after a run at 1 ps at tt on the first reset moved no figure by more than 0.02 mV, 0.001 % or 0.03 ps (310 against 213 CPU seconds for that deck run by hand). The AC run takes 40 points a decade, and moved the tt bandwidth by 0.004 % from 100 a decade.
