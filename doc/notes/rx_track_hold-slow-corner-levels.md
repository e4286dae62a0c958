# Held levels at the slow corners

With the floating-inverter comparator, the lane's smallest T/H eye fell to 36.05 mV at ss_hot and 30.23 mV at ss_cold (34.44 and 20.03 mV at wire = 2), against 41.3 and 40.9 mV with the plain StrongARM. The mean held levels at ss_hot were -83.8, -31.3, +31.2 and +79.7 mV. The levels and the eye were followed stage by stage in reduced decks that run in 2 to 17 CPU minutes instead of the lane's 35.

## Level ratio of the stimulus

The TIA levels are -1, -0.3733, +0.3733 and +1 of the outer level (RLM 0.94, section "Give the open-circuit differential levels" of `channel/stimulus.tcl`). A linear chain therefore gives an outer-to-inner ratio of 2.68, not 2.8 to 3. The lane's 2.62 at ss_hot is 2 % under it. A short pattern's ISI moves the ratio by that much even through a linear chain (2.55 to 2.63 in the pattern decks below), so the mean levels alone do not show a compression.

## Reduced deck

`doc/studies/eye_compression.tcl` writes and runs one ngspice deck outside signoff: the front end (rx_term, rx_ctle, rx_cml_buffer, rx_bias as in `spice/rx_lane.spice`) on an ideal 0.665 V supply, driving four T/Hs through their own rx_clock_buffer from the lane's four phases, all started high. Slice 0 is a whole rx_sub_adc at nominal trims. With `-slices one` the other three T/Hs carry a linear stand-in of 262 fF a side (15 inputs of 17.5 fF), and with `-slices full` all four slices are whole, which is the lane's load without the channel's rail, aggressor and trained codes. Every transistor carries the offset that seed alder draws for its lane instance path (`benches/lib/mismatch.tcl`). The corner header is written from the locked corner (process, supply, temperature, rfac, cfac) and the peaking code is the one the model found (2 at ss_hot, 1 at ss_cold).

| stimulus | input | what it gives |
|---|---|---|
| `levels` | six DC pad levels through 2 x 50 ohm, 1 ns each | static transfer of every stage |
| `pulse` | one outer symbol through the channel | buffer peak time and clock delay, for `-cursor` |
| `pattern` | 96 PRBS7 symbols through the channel (seed 1) | eyes and mean levels of every stage |
| `ac` | small signal at the pads, slices 0 and 1 tracking, 2 and 3 holding | hold-node response with the comparators in reset |

For every sample the deck records the buffer output at the sampling edge (ckb at mid-supply), the hold node 3 ps before the edge (tracked), 2 ps before the comparator strobe (held, the lane's eye_min_mv instant) and 150 ps after it. `doc/studies/eye_compression_table.tcl` prints the mean levels, eyes and a least-squares fit on the symbols (one pre-cursor, six post-cursors). The sampling phase is the buffer's pulse peak plus 10 ps for the T/H's lag (cursor 274 ps at ss_hot and 270 ps at ss_cold), not the model's phase.

```
tclsh doc/studies/eye_compression.tcl -corner ss_cold -stimulus pattern -cursor 270 -symbols 96 -slices full
tclsh doc/studies/eye_compression_table.tcl build/eye_compression/ss_cold_w1_base_pattern_full
```

## Static transfer

The levels deck (schematic, `-slices one`) is linear at both slow corners and both wire loads. The ratio of the +-200 mV to the +-74.7 mV pad levels is 2.677 at the pads and 2.668 to 2.675 at every stage. The slice that carries real comparators holds 1 to 4 % less than the stand-in slices, and its held common mode moves by -11 to -19 mV at ss_hot and +4 to +13 mV at ss_cold between the sampling edge and the strobe.

| corner, wire | buffer, +-74.7 / +-200 mV pad (mV) | tracked | held, slice 0 | ratio at the held node |
|---|---|---|---|---|
| ss_hot, 1 | 38.8 / 103.7 | 39.3 / 105.0 | 38.4 / 102.7 | 2.675 |
| ss_hot, 2 | 38.8 / 103.8 | 39.2 / 104.8 | 38.5 / 103.0 | 2.675 |
| ss_cold, 1 | 47.0 / 125.4 | 47.6 / 127.2 | 46.4 / 123.9 | 2.672 |
| ss_cold, 2 | 47.0 / 125.5 | 47.5 / 126.9 | 46.6 / 124.6 | 2.672 |

Each figure is the difference between the positive and negative level of that pair, so it is twice the level.

## Levels and eyes per stage

The pattern decks (schematic) give these mean levels, level ratios and smallest eyes. The buffer's eye at the sampling edge is closed because the slice two phases on starts to connect its hold node there, pulling the buffer towards its old sample. The T/H's switch has opened a few picoseconds earlier, when ck fell below the input plus the switch's threshold, so the hold node does not see it.

| deck | corner, wire | stage | mean levels (mV) | outer/inner | smallest eye (mV) |
|---|---|---|---|---|---|
| one | ss_hot, 1 | tracked | -90.6 -35.2 +32.8 +88.0 | 2.63 | 40.3 |
| one | ss_hot, 1 | held | -89.7 -34.8 +32.6 +87.3 | 2.63 | 39.7 |
| one | ss_hot, 2 | held | -89.6 -34.6 +32.6 +86.9 | 2.63 | 39.3 |
| one | ss_cold, 1 | tracked | -120.9 -50.0 +42.2 +114.1 | 2.55 | 40.1 |
| one | ss_cold, 1 | held | -119.7 -49.4 +41.9 +113.3 | 2.55 | 39.9 |
| one | ss_cold, 2 | held | -119.7 -49.2 +41.8 +112.8 | 2.56 | 39.8 |
| full | ss_cold, 1 | tracked | -112.2 -46.8 +38.4 +101.1 | 2.50 | 31.6 |
| full | ss_cold, 1 | held | -110.3 -45.9 +37.8 +99.4 | 2.51 | 30.9 |
| full | ss_cold, 2 | held | -110.4 -45.5 +37.7 +98.9 | 2.51 | 29.3 |

The held eye is within 0.7 mV of the tracked eye in every deck, so the sampling edge and the interval up to the strobe cost little. The fitted residual of the outer levels against their sign is -0.2 to -1.0 mV, so no stage bends the outer levels. The whole-slice deck at ss_cold reproduces the lane's 30.23 mV with 30.9 mV, and its top eye is the smallest, as in the lane. One whole slice among stand-ins gives 39.9 mV.

With every slice whole, the cursor at the tracked node falls from 117.9 to 107.9 mV and the top level from +114 to +101 mV. The loss is there before the sampling edge, so it is set while the T/H tracks and not by the strobe. The deck does not reproduce the lane's loss at wire = 2 (29.3 mV against the lane's 20.03 mV). That loss needs what the deck leaves out, such as the rail's ripple on the clock buffers or the codes and phase that the model finds at wire = 2, and its cause was not found.

## Cause

The eye is lost while the T/H tracks, because the comparators' inputs load the hold nodes and the buffer more than the stand-in that the T/H was sized against. In reset the amplifier's input devices are off, but their gate overlap and the 8 fF cross capacitors still hang on the hold node, and the `ac` deck gives about 22 fF a comparator at the slow corners against the 17.5 fF of the comparator bench. Two T/Hs track at any time, so the buffer carries two such banks.

| `ac` deck (schematic) | ss_cold | ss_hot |
|---|---|---|
| T/H switch band, buffer output to hold node, stand-ins | 27.7 GHz | 25.0 GHz |
| T/H switch band, real comparators | 21.8 GHz | 19.5 GHz |
| hold node at 4 GHz against 100 MHz, every slice a stand-in | +7.2 dB | +5.6 dB |
| the same, slice 0 whole (`-slices one`) | +6.7 dB | |
| the same, every slice whole | +6.1 dB | +4.5 dB |
| the same, every slice whole, followers at 80 fingers | +7.6 dB | +5.9 dB |

Going from one whole slice to four costs another 0.5 dB at 4 GHz at ss_cold, and in the pattern deck the cursor falls by 8.5 % and the top eye from 40.1 to 31.6 mV. The top level loses more than the bottom one (13 % against 8 % of its spacing), so the top eye is the smallest, as in the lane.

The other two hypotheses were checked and ruled out as the cause of the loss before the strobe:

- The strobe's charge moves the held difference by 6 to 7 mV on average at ss_cold (9.4 mV at most) and 2.7 mV at ss_hot, and the held common mode by +20 mV (ss_cold) and +50 mV (ss_hot). All of it comes after the instant at which the eye is taken, and it scales the held value up by 5 to 8 %, which the ladder's gain trim can take up. Before the strobe the held value is within 2.2 mV of the tracked one.
- The buffer's large-signal transfer is linear within 0.5 % over these levels, and the fitted outer levels bend by less than 1.1 mV at every stage.

Note that the model's pulse runs load the two tracking T/Hs with real comparators in a settled reset, so the static part of this load is in the model. What the model lacks, the comparators' reset and strobe in every slice while another slice tracks, was not separated from the static load here.

## Mend tried

The buffer's followers and their sinks were raised from 55 to 80 fingers (`doc/studies/rx_cml_buffer_follower.spice`, a copy of the leaf netlist with four multipliers changed, the schematic is unchanged). The follower current rises by about 45 % and the buffer's output resistance falls, which restores the 4 GHz response at the hold node (+1.5 dB at both corners). At the peaking code that the model found, the chain is then over-equalised, and the CTLE must step down one code. The step down alone does not help (31.2 mV as drawn at code 0), so the gain comes from the two together. With every slice whole the pair lifts the ss_cold eye from 30.9 to 45.2 mV, above the 40 mV of the eye_th row. You must rerun the model's peaking search with the trial in place before you adopt it.

| deck (schematic) | corner, wire | peaking code | cursor (mV) | residual ISI | smallest held eye (mV) |
|---|---|---|---|---|---|
| one, as drawn | ss_hot, 1 | 2 | 88.7 | 0.076 | 39.7 |
| one, followers | ss_hot, 1 | 2 | 96.7 | 0.122 | 36.8 |
| one, as drawn | ss_cold, 1 | 1 | 116.9 | 0.149 | 39.9 |
| one, followers | ss_cold, 1 | 1 | 130.9 | 0.207 | 25.3 |
| one, followers | ss_cold, 1 | 0 | 113.8 | 0.109 | 47.0 |
| one, as drawn | ss_cold, 1 | 0 | 102.2 | 0.098 | 31.2 |
| one, as drawn | ss_cold, 2 | 1 | 116.7 | 0.152 | 39.8 |
| one, followers | ss_cold, 2 | 0 | 113.6 | 0.105 | 48.2 |
| full, as drawn | ss_cold, 1 | 1 | 106.1 | 0.115 | 30.9 |
| full, followers | ss_cold, 1 | 1 | 121.8 | 0.179 | 31.2 |
| full, followers | ss_cold, 1 | 0 | 106.3 | 0.085 | 45.2 |

| cost of the followers (schematic) | ss_hot | ss_cold |
|---|---|---|
| extra supply power, pattern decks | 0.77 mW | 0.57 to 0.60 mW |
| extra energy a bit at 16 Gb/s | 0.048 pJ | 0.036 pJ |
| T/H switch band | unchanged, 19.5 GHz | unchanged, 21.8 GHz |
| kick at the strobe, mean and largest | 2.8 and 4.0 mV (2.7 and 4.0 as drawn) | 7.5 and 9.6 mV (7.0 and 9.4 as drawn) |

The extra energy is 8 % of the lane's 0.571 pJ/bit at ss_hot. The kick grows only with the larger held signal, because the hold node is unchanged. A larger hold capacitor of the T/H's own would lower the kick but add to the tracking load that costs the eye, so it was not run.

## Not tested

- The lane itself, the rail ripple and aggressor, and the trained trims, taps and phase.
- ss_hot with every slice whole, the trial at ss_hot with a lower peaking code, and the trial with every slice whole at wire = 2.
- The cause of the lane's further loss at wire = 2.
- A T/H with a larger own hold capacitor, smaller comparator input devices, and any change to the comparator's reset.
- The model's peaking search and the trim, SNDR and lane benches with the trial in place.
