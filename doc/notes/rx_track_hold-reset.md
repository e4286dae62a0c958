# rx_track_hold: reset of the hold node

A slice's hold node must be empty when its T/H reconnects to the buffer, because another slice samples 125 ps later (design review, section RT-3). The T/H shorts its two hold nodes through one slvt device of 160 fins (M11). Its gate is the NOR of ck and the inverted ckr, so it rises once the previous slice's ck rises, about 125 ps after this slice's sampling edge plus the inverter and NOR delays, and it falls when this slice's ck rises again. The NOR's ck pull-down is a 32-fin slvt device, so that the reset ends close to the instant the switches turn on.

| device | size | role |
|---|---|---|
| M5, M6 | lvt, 8 and 6 fins | inverter on ckr |
| M7, M8 | lvt PMOS, 16 fins each, in series | NOR pull-up (ckrb, ck) |
| M9 | slvt NMOS, 32 fins | NOR pull-down on ck, ends the reset |
| M10 | lvt NMOS, 8 fins | NOR pull-down on ckrb |
| M11 | slvt NMOS, 8 fins by 20 | reset across outp and outn |

## Failure

The first reset had three series slvt devices of 16 fins (ckb, ckr, ckb) across the hold nodes. On the real load it left most of a full-scale sample on the hold node when ck rose again (track_hold bench on the schematic, commit 5a8b953, `signoff sim signoff/seaglass_rx.toml track_hold --corner C`).

| corner | held sample | left when ck rises |
|---|---|---|
| tt | 235.1 mV | 153.3 mV |
| ss_hot | 221.2 mV | 167.0 mV |
| ff_hot | 232.8 mV | 139.8 mV |
| ff_cold | 237.3 mV | 131.2 mV |
| ss_hot, wire = 2 | 221.1 mV | 169.1 mV |

The stack is about 1.9 kΩ across a hold node of about 385 fF a side, a differential time constant near 360 ps against a window of about 125 ps. To leave under 1 mV of 250 mV the time constant must be under about 20 ps, so the stack must be under about 105 Ω, or near 480 fins a device. Two of those devices on ckb would more than double what ckb drives through the clock buffer's 14 and 24-fin inverter, and would slow ckb and so the end of the reset.

At ss_cold the same bench stopped at wire = 1 and 2 with "The operating point could not be simulated successfully" after dynamic gmin, true gmin and source stepping had failed (14.7 and 4.4 CPU minutes before it was stopped). The stack's two inner nodes float between off devices in every tracking slice. They are likely the cause, since the same bench with the new reset, which leaves no floating node, passes at ss_cold, but no run separated them.

## Fix

A single device carries the whole resistance that three series devices must share, so 160 fins do the work of about 1,440 in a stack, and a local NOR drives its gate from ck and ckr. The NOR also delays the start of the reset by 11 to 21 ps past the clocks, which keeps it after the slowest decision. The figures are from the bench on the schematic with this reset (`signoff sim signoff/seaglass_rx.toml track_hold --corner C --at wire=W`).

| corner, wire | left of 250 mV, before / after | clocks / reset gate, after (ps) | ck rises (ps) | overlap (ps) | settle error, before / after | of it the buffer's |
|---|---|---|---|---|---|---|
| tt, 1 | 163.0 / 0.009 mV | 144.8 / 159.4 | 269.9 | 4.0 | 9.71 / 1.86 mV | 0.80 mV |
| ss_hot, 1 | 188.7 / 0.39 mV | 149.9 / 169.7 | 274.9 | 4.8 | 12.10 / 3.01 mV | 2.20 mV |
| ss_cold, 1 | failed / 0.20 mV | 148.5 / 166.4 | 273.5 | 4.9 | failed / 3.60 mV | 2.15 mV |
| ff_hot, 1 | 150.1 / 0.003 mV | 142.4 / 155.0 | 267.5 | 3.3 | 9.84 / 0.13 mV | 0.44 mV |
| ff_cold, 1 | 138.2 / 0.002 mV | 141.5 / 152.8 | 266.6 | 3.4 | 11.27 / 0.27 mV | 1.24 mV |
| ss_hot, 2 | 191.2 / 0.55 mV | 153.1 / 173.8 | 278.1 | 4.6 | 14.18 / 2.87 mV | 2.22 mV |
| ss_cold, 2 | failed / 0.27 mV | 151.4 / 170.2 | 276.4 | 4.9 | failed / 3.38 mV | 2.17 mV |

The before figures left of 250 mV are the printed residuals scaled by 250 mV over full_scale_mv, since the first bench printed them unscaled. The clocks passed half supply together at the same instants before (141.1 to 152.5 ps), so the new reset starts 11 to 21 ps later than the old one could. The settle error is the held value after a 250 mV step at the start of track against a held static sample, and buffer_settle_mv is the same difference at the buffer's output at the sampling edge. Most of what is left belongs to the buffer.

The other figures of the bench moved little. The gain error is -2.09 % at tt, -1.06 % at ss_hot, -0.59 % at ss_cold, -3.26 % at ff_hot and -3.59 % at ff_cold (-2.17, -1.13, failed, -2.83 and -3.52 % before), within the ladder's gain trim. The droop up to the start of the reset is 0.25 to 0.61 mV at wire = 1 and 1.39 and 1.53 mV at wire = 2. The common-mode pedestal is -6.5 to +4.7 mV and the differential pedestal is under 0.0001 mV. The NOR's 48 fins on ck slow the ck fall by 0.5 to 0.8 ps and delay ck by 0.5 to 0.7 ps (13.81 ps and 25.88 ps at tt, 18.21 and 31.34 ps at ss_hot, 23.04 and 34.72 ps at ss_hot with wire = 2).

The reset figures are the following. reset_residual_mv is the hold node's difference when ck rises through 10 % of the supply after the plus and the minus full-scale samples, scaled to a sample of 250 mV. The buffer compresses the full-scale drive by up to 12 % at the slow corners, and the decay is linear in the sample. reset_clock_ps is the instant both ckb and ckr pass half supply, and reset_start_ps the instant the reset gate does, both after the phase edge at which the slice samples. reset_overlap_ps is the time from ck rising through half supply to the reset gate falling through it.

The slowest decision comes about 118 to 122 ps after the phase edge at ss_hot (Seaglass-rx architecture, clocking paragraph), so a reset that starts at 169.7 ps there leaves the comparators their decision.

## Reset overlap

With a 12-fin lvt pull-down on ck the reset gate fell through half supply 13.3 ps after ck rose through it at ss_cold, and a 24-fin lvt one gave 9.2 ps at ss_hot (hand runs of the bench on copies of the leaf netlist). The 32-fin slvt pull-down gives 3.3 to 4.9 ps over the five corners and both wire loads. For those picoseconds the reconnected slice still shorts the buffer's outputs through its two switches and the reset device, which pulls the buffer towards zero difference, as the reconnection of the empty hold node does anyway. It comes after slice k+2 has sampled and 125 ps before slice k+3 samples. A larger pull-down would cut it further at more load on ck.

## Operating point of the stack in the model's block runs

The stack of three series devices (ckb, ckr, ckb) kept ckr's edges off the hold nodes. In a tracking or idle T/H the two nodes between those devices are reached only through devices that are off, so the front end's DC transfer in the model's block runs (`signoff sim signoff/seaglass_rx.toml lane --corner ss_cold`, schematic) failed gmin and source stepping at every point of its sweep and fell back to a transient operating point, still running after 20 CPU minutes where the whole set of block runs takes about 7. With a single gated device every node has a driven path at the operating point. 17 points of the same sweep converged directly in 17 s with the gated 32-fin device below and in 23 s with the NOR, in hand runs of that deck with its T/H lines replaced.

## Gated device of 32 fins

Between the stack and the NOR the T/H carried for a time one slvt device of 32 fins across the hold nodes, its gate passed from ckr by a transmission gate on ckb and ck and held low by an NMOS on ck. In the lane it brought the fitted tap at 3 UI at ss_cold from 5.49 to 0.99 mV and the eye from 35.66 to 46.25 mV (`signoff sim signoff/seaglass_rx.toml lane --corner ss_cold` on revision 528db98, schematic, seed alder), but at an estimated 315 ohm across the hold nodes its time constant is near 60 ps against the window of 125 ps, so it would leave about a tenth of the sample. It was not run on the track_hold bench, and the NOR's 160-fin device replaced it. The lane figures of that version are given below for comparison.

## Lane with the gated 32-fin device

The lane on the schematic with seed alder (`signoff sim signoff/seaglass_rx.toml lane --corner ss_cold`, which runs wire = 1 and 2), on revision 528db98, which changes only the T/H against the CI run of 6baf43e:

| figure | ss_cold, 6baf43e | ss_cold, 32-fin reset | ss_cold wire = 2, 6baf43e | ss_cold wire = 2, 32-fin reset |
|---|---|---|---|---|
| errors / bits | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 |
| errors, capture -150 / +150 ps | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| eye_min_mv | 35.66 | 46.25 | 34.09 | 46.53 |
| isi_tap_3_mv | 5.49 | 0.99 | 6.24 | 1.17 |
| energy_pj_per_bit | 0.4542 | 0.4524 | 0.4624 | 0.4589 |
| eye_error_pct | 29.84 | 15.96 | 33.82 | 15.89 |
| margin_error_pct | 36.47 | 16.59 | 33.82 | 18.20 |
| cpu_minutes | 29.58 | 29.09 | 28.60 | 29.16 |

## Lane with the NOR reset

The CI run of 661a68d (schematic, seed alder) with the NOR-driven reset, against the CI run of 6baf43e without a reset:

| corner | tap at 3 UI, before / after (mV) | smallest eye, before / after (mV) | eye against the model, before / after (%) | errors / bits after |
|---|---|---|---|---|
| tt | 2.08 / -0.21 | 44.61 / 50.47 | 20.04 / 12.16 | 0 / 256 |
| ss_hot | 3.13 / 0.00 | 36.55 / 43.27 | 4.60 / 2.03 | 0 / 256 |
| ss_cold | 5.49 / 0.32 | 35.66 / 47.75 | 29.84 / 14.99 | 0 / 256 |
| ff_hot | 0.93 / -0.20 | 44.22 / 48.12 | 10.22 / 5.82 | 0 / 256 |
| ff_cold | 2.58 / 0.06 | 52.49 / 58.27 | 16.45 / 7.68 | 0 / 256 |
| ss_hot, wire = 2 | 3.63 / -0.03 | 35.44 / 43.62 | 4.17 / 0.85 | 0 / 256 |
| ss_cold, wire = 2 | 6.24 / 0.33 | 34.09 / 48.12 | 33.82 / 15.01 | 0 / 256 |

## Sub-ADC bench

The earlier sub_adc bench, which ramped its input over 90 strobes, tied ckr to 0, so the NOR holds the reset off there. With this reset it gives kick_diff_mv = 5.197 mV, kick_common_mv = 58.6 mV and a gain of 0.9559 at tt (`signoff sim signoff/seaglass_rx.toml sub_adc --corner tt`, 11.5 CPU minutes), against 4.977 mV in the CI run of 6baf43e, which had no reset. No run on the first reset separates the 0.22 mV, and the other corners were not run. The sub_adc bench now gives its sub-ADC a ckr from a second clock buffer and judges the kick before the reset starts (design note "sub_adc: strobe kick bench at every corner").

## Clocked records at ff_cold

With the reset in place the model's clocked decks at ff_cold stopped 14 ps into the transient ("Timestep too small", `signoff sim signoff/seaglass_rx.toml lane --corner ff_cold --at wire=1` on revision 03efb77), after dynamic and true gmin stepping had failed and source stepping had found the operating point. The clocked decks now hold each latch output low through the operating point, as the lane deck does, and the same ff_cold deck then found its operating point by dynamic gmin stepping and ran to its end. The tt deck of code 0 run both ways wrote held values that differ by at most 4 µV after 0.5 ns, so the records at the other corners are unmoved.
