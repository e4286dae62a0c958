# rx_comparator: strobe kick over the corners

The 15 comparators of a sub-ADC sit on one floating hold node, and at each strobe their floating-inverter amplifiers move the held difference by a fraction of itself before the last comparator has latched. The sub_adc bench (design note "sub_adc: strobe kick bench at every corner") gives 18.5 mV at tt and up to 34.2 mV at ff_cold against the 2 mV of the hold_kick row. No change tried here meets the row within the comparator's constraints (input capacitance no larger, threshold sigma no larger, energy near today's, decision well before the T/H reset), and the schematic is left as it was.

## Where the kick comes from

The figures below come from hand runs of the sub_adc bench's deck with three held levels (0 mV warm-up, then +160 and +21 mV), on the schematic netlist with the changes listed. The kick is the differential move from 2 ps before the strobe until the last comparator has latched, as in the bench.

| run at tt | +160 mV | +21 mV | +1 mV |
|---|---|---|---|
| sub-ADC as it stands | −18.47 | −1.65 | −0.08 |
| every comparator on tap 8, so all 15 decide alike at every level | −19.15 | −1.22 | −0.02 |
| bottom switch rvt, so it starts later against the reset switches | −18.89 | −1.40 | |

The move scales with the held level and is much the same whether the comparators decide alike or split, so the decision coupling back through the gate-drain capacitance and C2 to C5 is not the main part. Traced through one strobe at tt, the held difference of +160 mV stays within 1.3 mV while ckc rises, falls by 16 mV in the 9 ps in which the top rail rises from 0.18 to 0.40 V while the amplifier outputs have parted by less than 85 mV, and by about 1 mV more while the outputs part to 0.29 V. The input channels form at that moment and add capacitance to the floating hold node, so the held charge spreads over more capacitance and the difference shrinks, by about 8 % at tt and 20 % at ff_cold. At ss_cold the same step takes 7.5 mV (5 %), but the held difference then grows by 14.5 mV while the outputs part from 0.09 to 0.33 V, so C2 to C5 over-neutralise there and the net kick is positive.

The slow ckc edge (about 45 ps with 15 comparators) lets the bottom switch pull the reset nodes and the hold node's common mode down by some 180 mV before clkb falls. That dip is common mode. An rvt bottom switch made it about 20 mV shallower and left the differential kick where it was.

## Attempts

Each row gives the kick at +160 / +21 mV in mV from the hand runs above, and the comparator bench (`benches/comparator.sp`, schematic netlist with the change) at tt. Today's comparator has 17.82 fF input capacitance, decides in 36.1 ps and uses 46.0 fJ at tt.

| change | tt | ff_cold | ss_cold | input capacitance at tt, fF |
|---|---|---|---|---|
| none | −18.47 / −1.65 | −34.15 / −4.15 | +4.85 / +1.93 | 17.82 |
| 1: PMOS dummies on each input, drain and source on clkb, 48 fins | −12.10 / −1.15 | | | |
| 1: the same, 96 fins | −6.05 / −0.52 | | | |
| 1: the same, 128 fins | −2.11 / −0.09 | −10.24 / −1.70 | +11.81 / +2.59 | 25.42 |
| 1: NMOS slvt dummies on clkd, 96 fins | −2.97 / +1.92 | | | |
| 1: C2 to C5 at 6 fF, no dummies | −37.82 / −4.83 | −47.87 / −6.33 | −20.30 / −2.10 | |
| 1: 96-fin PMOS dummies with C2 to C5 at 6 fF | −19.72 / −2.44 | −25.11 / −3.35 | −7.12 / −0.69 | |
| 1: 128-fin PMOS dummies with C2 to C5 at 6 fF | −14.23 / −2.11 | −18.76 / −2.83 | −2.78 / −0.21 | |
| 2: C2 to C5 replaced by 128-fin PMOS capacitors, off in reset | −62.73 / −8.85 | −60.99 / −8.37 | −62.69 / −9.00 | |
| 2: the same with 128-fin dummies on clkb | −29.32 / −4.06 | −28.27 / −3.76 | −30.87 / −5.11 | |
| 3: input split PMOS 192, NMOS 456 fins | −16.36 / −1.58 | −32.02 / −3.93 | +5.50 / +1.74 | |
| 3: input split PMOS 128, NMOS 504 fins | −10.61 / −0.95 | −26.80 / −3.29 | +9.91 / +1.96 | 17.68 |
| 3: input split PMOS 64, NMOS 576 fins | −5.76 / −0.51 | −20.86 / −2.55 | +10.76 / +1.72 | 17.79 |
| 4: reservoir C1 at 60 fF | −15.31 / −1.21 | −28.54 / −3.36 | +5.86 / +1.85 | |
| 4: reservoir C1 at 40 fF | −10.53 / −0.63 | −19.27 / −2.21 | +6.88 / +1.68 | 17.82 |
| 4: reservoir C1 at 30 fF | −7.48 / −0.33 | −15.26 / −1.51 | +7.01 / +1.46 | |
| 4: reservoir C1 at 20 fF | −4.21 / −0.08 | −10.33 / −0.80 | +6.34 / +1.08 | 17.82 |

Attempt 1 cancels the channel charge with dummies whose channel is formed in reset and gone in evaluation. 128 fins a side bring tt to 2.1 mV, but the dummies are inverted in reset, so the input capacitance grows by 43 % (RT-4 allows none), the 60 mV threshold check fails (threshold_ok = 0) and the energy rises to 51.6 fJ. The dummies act about three times as strongly at ff_cold as at ss_cold, and the neutralisation acts about twice as strongly at ss_cold as at ff_cold, so a line through these runs needs about 224 fins of dummies with C2 to C5 at 6.75 fF to bring the three corners within 2 mV, which would add about two thirds to the input capacitance.

Attempt 2 takes C2 to C5 off the inputs in reset by replacing them with PMOS capacitors that only invert when the opposite output rises. They neutralise far too little, and the held difference shrinks by 40 %.

Attempt 3 moves fins from the PMOS, whose channel is inverted in evaluation, to the NMOS, which runs near weak inversion, at constant input capacitance. It lifts every corner by 5 to 13 mV, which helps tt and the fast corners and hurts the slow ones. At 64 PMOS fins the comparator bench decides in 47.0 ps at ss_hot and `hold_ok` fails, so 128 fins is the furthest point that keeps the 50 ps hold.

Attempt 4 lowers the reservoir capacitor, so the rails part less at the strobe and less channel forms. It leaves the input capacitance as it is and lowers the energy (36.2 fJ at tt with 40 fF, 31.0 fJ with 20 fF), but the amplifier's gain falls with it. With 40 fF the comparator decides in 37.3 ps at tt and 46.2 ps at ss_hot, and the threshold sigma rises (below). With 20 fF it decides in 48.2 ps at ss_hot and `hold_ok` fails. The slow corners stay near +6 to +7 mV whatever the reservoir.

## Attempt 3 at every corner

The split of PMOS 128 and NMOS 504 fins was put in the schematic and run through both benches at every corner (`signoff sim signoff/seaglass_rx.toml comparator --corner CORNER` and `signoff sim signoff/seaglass_rx.toml sub_adc --corner CORNER`, schematic, wire = 1). The before figures are the same benches on today's schematic.

| corner | kick_diff_mv before / after | kick_common_mv before / after | latch_ps before / after | comparator decision_ps before / after | energy_fj before / after | cin_ff before / after |
|---|---|---|---|---|---|---|
| tt | 18.472 / 10.610 | 59.542 / 39.431 | 62.7 / 62.6 | 36.15 / 37.02 | 45.96 / 45.22 | 17.82 / 17.68 |
| ss_hot | 3.195 / 8.596 | 58.459 / 47.522 | 81.0 / 92.8 | 45.54 / 46.25 | 43.14 / 42.41 | 17.07 / 16.93 |
| ss_cold | 8.516 / 11.366 | 17.956 / 10.439 | 74.5 / 75.7 | 42.85 / 44.14 | 35.94 / 35.17 | 16.71 / 16.61 |
| ff_hot | 32.845 / 26.967 | 129.98 / 108.08 | 54.8 / 54.1 | 32.93 / 33.43 | 60.71 / 60.28 | 18.63 / 18.40 |
| ff_cold | 34.219 / 26.797 | 73.675 / 48.375 | 51.5 / 51.1 | 30.89 / 32.05 | 51.94 / 51.18 | 18.74 / 18.58 |

hold_ok and threshold_ok stay 1 at every corner. The last latch comes at most 92.8 ps after the sampling edge (ss_hot, the −19 mV level, where one comparator decides late), against the reset at 119.1 ps. The worst corner drops from 34.2 to 27.0 mV, which leaves the row failing at every corner, while both slow corners get worse.

The threshold sigma was compared by a hand run of the model bench's comparator search alone (its own procedures from the model runs library: ladders and taps with seed alder, every device mismatched, each threshold bisected to 0.25 mV), at tt with at most three decks at once, because the model bench itself runs four side by side. It gives 3.39 mV over the 60 comparators with today's split and 3.65 mV with PMOS 128 and NMOS 504 fins. The 3.39 mV is not the 3.66 mV of the model bench in the design note "rx_comparator: floating-inverter amplifier ahead of the latch", since the run here takes only the five cells of the sub_adc bench, so only the change between the two runs counts. The split raises the sigma by about 8 %, and the 40 fF reservoir of attempt 4 gives 3.95 mV, 16 % more, so neither was kept and the schematic is as it was. The model bench was not run.

## What is needed

Every charge-cancelling element found here costs input capacitance about equal to the capacitance it cancels, because its channel must be there in reset to vanish at the strobe, and the hold node's bandwidth has no room for it (RT-4). Meeting 2 mV at every corner needs one of these:

- capacitance freed elsewhere on the hold node (T/H switch, hold capacitor or wiring) and spent on opposite-clock dummies of about the PMOS input's size, with the neutralisation trimmed to match over the corners;
- a comparator whose input channels stay formed through reset at a bias that draws no current;
- a hold node that the comparators' input devices do not see during the decision, for example a per-comparator sampling switch that opens at the T/H's edge;
- a smaller reservoir as in attempt 4 with the latch's own offset cut so that the sigma holds, together with less neutralisation at the slow corners, where C2 to C5 over-neutralise.

Each changes the T/H or the comparator and needs its own bench runs at every corner.
