# rx_comparator offset sigma in the sub-ADC

With every device mismatched, the comparator's threshold sigma in the model's comparator search is 8.8 mV at tt and 10.6 mV at ss_hot (seed alder, 60 comparators), against the 3.5 mV that the sub-ADC budget carries. The schematic is unchanged. No sizing tried here reached the target, and the reasons are given below so that you can judge the next step.

## Measurement

The figures come from the strobe deck of the model's comparator search: four clock buffers with their T/H gate loads, each comparator fed through 10 kohm onto its share of the hold capacitance, and each tap through 400 ohm onto 501 fF. Every transistor carries `delvtrand` from the seed and its instance path, with sigma = 27 mV / sqrt(nfin × nf × m). Each threshold is found by nine bisection steps over ±64 mV around its tap, to 0.25 mV. The taps are those of the alder ladders at nominal trims (also for the birch row), and the offset of a comparator is its threshold minus its tap.

Three figures are quoted, because the raw spread holds a part that the gain trim removes:

| figure | meaning |
|---|---|
| raw | sigma of threshold minus tap over the 60 comparators |
| random | sigma of the change from a run with no mismatch in any device |
| after line | sigma left after a straight line through each sub-ADC's 15 offsets |

| corner | raw, mV | no mismatch, raw, mV | random, mV | after line, mV |
|---|---|---|---|---|
| tt | 8.79 | 3.28 | 7.72 | 7.20 |
| ss_hot | 10.59 | 5.89 | 8.35 | 7.84 |
| tt, seed birch | 9.93 | 3.28 | 9.06 | 7.92 |

With no mismatch the thresholds still fall on a line of slope +1.2 % to −5.9 % per sub-ADC at tt and −2.4 % to −9.5 % at ss_hot. This is a threshold scale set by the common mode of each ladder's taps, and the gain trim takes it up.

## Where the offset comes from

Each row below is a run with mismatch on one group of devices only, at tt, given as random sigma.

| devices | fins | random sigma, mV |
|---|---|---|
| input pairs M6 to M9 | 256 | 3.31 |
| latch PMOS M14, M15 | 32 slvt | 5.92 |
| latch NMOS M16, M17 | 16 slvt | 4.52 |
| resets M18 to M21 | 8 | 1.64 |
| clock inverters, tail, dummies and NOR latch | | 1.08 |
| every device | | 7.72 |

The share of one device is the threshold shift for a 10 mV rise of its |Vth|, found with all taps at the ladder common mode.

| device | share at tt | share at ss_hot |
|---|---|---|
| input M6, M7 | 0.83, −0.75 | 0.88, −0.83 |
| reference input M8, M9 | 0.78, −0.70 | 0.80, −0.78 |
| latch PMOS M14, M15 | 0.80, −0.73 | 0.88, −0.83 |
| latch NMOS M16, M17 | −0.40, 0.40 | −0.48, 0.53 |
| resets M18 to M21 | 0.1 or less | 0.13 or less |
| input dummies M10 to M13 | 0.20 to 0.28 | 0.13 to 0.18 |

The latch PMOS reach the input as fully as the input devices do. At the clock edge the tail node is pulled down to about 0.06 V through the tail's gate overlap, and then the 128-fin tail switch takes it to within 0.13 V of vdd in about 6 ps. The drains xp and xn follow the tail, so the input pairs leave saturation after 2 to 4 ps. At tt, xp − xn peaks at 18 mV for a held input of 7.7 mV, an integration gain of about 2.3, and it collapses within another 2 ps as the latch PMOS start to conduct. From then on the latch PMOS set the current, and they compare their own threshold difference with that small drain difference.

Note that the two input pairs alone give 3.3 mV, because the signal pair and the reference pair each add 2.4 mV. With 256 fins a device the target of 3.5 mV leaves about 1.2 mV for the latch, the resets and the dummies together. The inputs would need about 512 fins each to bring their own part to 2.4 mV, which doubles the 18 fF that each comparator puts on the hold node.

## Changes tried

Each row was run with seed alder at tt. The decision time and hold result are from `benches/comparator.sp` at ss_hot, where the present cell decides in 41.2 ps and `hold_ok` requires the latch to hold from 50 ps after the clock.

| change | random, mV | after line, mV | raw, mV | decision at ss_hot, ps | hold_ok at ss_hot | energy at tt, fJ | clock pin at tt, fF |
|---|---|---|---|---|---|---|---|
| none (present cell) | 7.72 | 7.20 | 8.79 | 41.2 | 1 | 33.7 | 4.5 |
| tail 32 fins | 10.02 | | 10.91 | 52.3 | 0 | 32.4 | 4.5 |
| latch PMOS rvt, latch NMOS lvt | 10.22 | | 11.39 | 48.4 | 0 | 33.3 | 4.5 |
| latch ×3 (PMOS 96, NMOS 48 fins) | 8.80 | | 9.48 | 43.4 | 1 | 38.8 | 4.5 |
| latch ×0.5 (PMOS 16, NMOS 8 fins) | 9.05 | | 10.16 | 41.4 | 1 | 32.5 | 4.5 |
| tail 256 fins | 8.38 | 7.40 | 9.23 | 41.4 | 1 | 37.6 | 4.5 |
| clock inverter 32 fins | 6.67 | 6.29 | 10.61 | 38.9 | 1 | 35.2 | 5.9 |
| clock inverter 32 fins, dummy driver 64 fins | 8.22 | 7.70 | 9.03 | 38.6 | 1 | 34.6 | 8.8 |
| clock inverter 32 fins, tail 256 fins | 6.39 | 5.89 | 9.68 | 38.0 | 1 | 38.6 | 5.9 |
| clock inverter 48 fins, tail 384 fins | 6.06 | 5.60 | 10.46 | 37.0 | 1 | 43.2 | 7.3 |

The share runs explain the pattern. A larger latch device has a smaller sigma but a larger share (with both latch pairs scaled alike, the NMOS share was 0.24 at 8 fins, 0.40 at 16 and 1.2 at 48), so its part grows about as the square root of its size. A weaker tail, alone or with rvt latch PMOS, slows the integration, and the latch PMOS share rose from 0.8 to between 1.0 and 3.6. A faster clkb edge lowered the random part by up to 22 %, but it also moved the threshold scale from −2.5 % to between −7 % and −9 % because the kick on the two pairs no longer matched. The raw sigma therefore rose, and a faster dummy driver that restored the scale also restored the offset.

A double-tail form was also simulated, with the input pairs driving only the gates of two PMOS that hold the latch nodes high until xp and xn rise, an NMOS-footed latch and two inverters into the NOR latch. Over five sizings the latch NMOS shares were 1.7 to 6.4, because xp − xn still peaked at about 20 mV for 2 ps before both drains reached the tail. Only the sizing with a share of 6.4 (48-fin latch tail) decided in time for `hold_ok` at ss_hot. The smallest shares came with a first tail of 16 or 32 fins, which decided in 55 to 65 ps at ss_hot.

## What is needed

The integration gain ahead of the latch must rise from about 2.3 to 5 or more, and that requires the input pairs to stay in saturation while the drains integrate. With a clocked tail switch, the tail node goes to vdd and the inputs run at about 0.4 V of source-gate voltage, which holds the gain near 2.3. A current-limited first stage (a biased tail, which the cell's ports do not provide today) with a latch that does not load the drains is the likely form. The input devices must also grow, or the budget must carry the measured sigma, because the two input pairs alone give 3.3 mV.
