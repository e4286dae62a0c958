# sub_adc: strobe kick bench at every corner

The sub_adc bench holds one sub-ADC at nominal trims (offset code 0, gain code 64) on a held differential level, strobes its 15 comparators through `rx_clock_buffer` and prints how far the held value moves across each strobe. It now runs in about 2 CPU minutes a corner, so the hold_kick row holds the sub-ADC at all five corners.

## Deck

The input comes from two PWL sources through 40 ohm a side, the buffer's output impedance, around a common mode of 0.28 V. Each held level is applied 200 ps after the sampling edge, inside the T/H reset, so the T/H tracks it for the next 300 ps and no input step falls inside a judged window.

| held level, mV | why |
|---|---|
| 0 | warm-up, not judged |
| +160, −160 | full scale, every comparator decides alike |
| +139, −141, +101, −99, +59, −61, +21, −19, +1, −1 | 1 mV off a nominal tap, so one comparator decides late while the others kick the hold node |

The slice's own phase drives `xclock` (ck, ckb, ckc) as before. The T/H's reset clock ckr is the ck of a second `rx_clock_buffer` on the phase 125 ps earlier, as in the lane, and that buffer also drives a second `rx_track_hold` so that it carries its real gate load. Note that the 1 mV offsets sit near the thresholds only where the threshold scale is near 1. At ss_cold and ss_hot the +139 mV level already gives code 15.

## Window and figures

Each strobe is judged from 2 ps before ckc crosses mid-supply until the last of the 15 comparators has latched, that is until `sp` or `sn` of its StrongARM crosses mid-supply. The bench fails if a comparator has not latched before the next sampling edge, or if the last latch comes after ckr's rising edge, where the reset begins. The figures are the largest size over the 12 judged strobes.

| figure | meaning |
|---|---|
| kick_diff_mv | largest differential move of the held value over the window (hold_kick, at most 2 mV) |
| kick_common_mv | largest common-mode move over the window |
| latch_ps | latest last latch after the sampling edge (ck falling through mid-supply) |
| reset_ps | earliest ckr rising edge after the sampling edge |
| cpu_minutes | CPU time of the bench, simulation included |

The bench prints one line a strobe with the held level, the code, the last latch and the kick. The transfer figures of the old ramp (sub_adc_gain, sub_adc_offset_mv, sub_adc_inl_mv) are no longer printed, since no row of the specification reads them and the ramp cost about 11 CPU minutes at tt. The model bench finds the sub-ADC gain and thresholds on its own.

The old window ended 150 ps after the strobe, which now falls inside the reset (ckr rises about 119 ps after the sampling edge at every corner). The old window also measured the settled value after the output equaliser had pulled the amplifier outputs together, so it read less than the move that a late comparator sees.

## Figures with the comparator as it stood

`signoff sim signoff/seaglass_rx.toml sub_adc --corner CORNER` (schematic, wire = 1), on the comparator of the design note "rx_comparator: floating-inverter amplifier ahead of the latch":

| corner | kick_diff_mv | kick_common_mv | latch_ps | reset_ps | cpu_minutes |
|---|---|---|---|---|---|
| tt | 18.472 | 59.542 | 62.7 | 119.4 | 2.23 |
| ss_hot | 3.195 | 58.459 | 81.0 | 119.1 | 2.22 |
| ss_cold | 8.516 | 17.956 | 74.5 | 119.5 | 2.28 |
| ff_hot | 32.845 | 129.98 | 54.8 | 119.1 | 2.09 |
| ff_cold | 34.219 | 73.675 | 51.5 | 119.3 | 2.19 |

The kick grows with the held level and takes the sign of a gain change (about −12 % of the level at tt and −21 % at ff_cold, +3 to +8 % at ss_cold). At ff_hot and ff_cold the +160 mV level gives code 14 and the −160 mV level codes 1 or 2, because the held value falls below the outer thresholds before the last comparator decides. The cause and the attempts to cancel it are in the design note "rx_comparator: strobe kick over the corners".
