# Held levels at the slow corners

With the floating-inverter comparator, the lane's smallest T/H eye fell to 36.05 mV at ss_hot and 30.23 mV at ss_cold (34.44 and 20.03 mV at wire = 2), against 41.3 and 40.9 mV with the plain StrongARM. The mean held levels at ss_hot were -83.8, -31.3, +31.2 and +79.7 mV. This note finds where along the chain the levels and the eye are lost, using reduced decks that you can run in a few minutes instead of the lane's 35 CPU minutes.

## Level ratio of the stimulus

The TIA levels are -1, -0.3733, +0.3733 and +1 of the outer level (RLM 0.94, section "Give the open-circuit differential levels" of `channel/stimulus.tcl`). A linear chain therefore gives an outer-to-inner ratio of 2.68, not 2.8 to 3. The lane's 2.62 at ss_hot is 2 % under it, which the ISI of a 160-symbol pattern can account for, so the mean levels alone do not show a compression.

## Reduced deck

`benches/eye_compression.tcl` writes and runs one ngspice deck outside signoff: the front end (rx_term, rx_ctle, rx_cml_buffer, rx_bias as in `spice/rx_lane.spice`) on an ideal 0.665 V supply, driving four T/Hs through their own rx_clock_buffer from the lane's four phases, all started high. Slice 0 is a whole rx_sub_adc at nominal trims. With `-slices one` the other three T/Hs carry a linear stand-in of 262 fF a side (15 inputs of 17.5 fF), and with `-slices full` all four slices are whole, which is the lane's load without the channel's rail, aggressor and trained codes. Every transistor carries the offset that seed alder draws for its lane instance path (`benches/mismatch.tcl`). The corner header is written from the locked corner (process, supply, temperature, rfac, cfac) and the peaking code is the one the model found (2 at ss_hot, 1 at ss_cold).

| stimulus | input | what it gives |
|---|---|---|
| `levels` | six DC pad levels through 2 x 50 ohm, 1 ns each | static transfer of every stage |
| `pulse` | one outer symbol through the channel | buffer peak time and clock delay, for `-cursor` |
| `pattern` | 96 PRBS7 symbols through the channel (seed 1) | eyes and mean levels of every stage |
| `ac` | small signal at the pads, slices 0 and 1 tracking, 2 and 3 holding | hold-node response with the comparators in reset |

For every sample the deck records the buffer output at the sampling edge (ckb at mid-supply), the hold node 3 ps before the edge (tracked), 2 ps before the comparator strobe (held, the lane's eye_min_mv instant) and 150 ps after it. `benches/eye_compression_table.py` prints the mean levels, eyes and a least-squares fit on the symbols (one pre-cursor, six post-cursors). The sampling phase is the buffer's pulse peak plus 10 ps for the T/H's lag (cursor 274 ps at ss_hot and 270 ps at ss_cold), not the model's phase.

```
tclsh benches/eye_compression.tcl -corner ss_cold -stimulus pattern -cursor 270 -symbols 96 -slices full
python3 benches/eye_compression_table.py build/eye_compression/ss_cold_w1_base_pattern_full
```

## Static transfer

The levels deck (schematic, `-slices one`) is linear at both slow corners and both wire loads. The ratio of the +-200 mV to the +-74.7 mV pad levels is 2.677 at the pads and 2.668 to 2.675 at every stage. The slice that carries real comparators holds 1 to 4 % less than the stand-in slices, and its held common mode moves by -10 mV (ss_hot) or +5 to +13 mV (ss_cold) between the sampling edge and the strobe.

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
| full | ss_cold, 2 | held | FULL_W2_LEVELS | FULL_W2_RATIO | FULL_W2_EYE |

The held eye is within 0.7 mV of the tracked eye in every deck, so the sampling edge and the interval up to the strobe cost little. The fitted residual of the outer levels against their sign is -0.2 to -1.0 mV, so no stage bends the outer levels. The whole-slice deck at ss_cold reproduces the lane's 30.23 mV (30.9 mV), while one whole slice among stand-ins gives 39.9 mV, and its top eye is the smallest, as in the lane.

With every slice whole, the cursor at the tracked node falls from 117.9 to 107.9 mV and the top level from +114 to +101 mV. The loss is there before the sampling edge, so it is set while the T/H tracks and not by the strobe.

## Cause

The comparators' inputs load the tracking hold node more than the T/H was designed for. In reset the amplifier's input devices are off, but their gate overlap and the 8 fF cross capacitors still hang on the hold node, and the `ac` deck gives about 22 fF a comparator at the slow corners against the 17.5 fF of the comparator bench. Two T/Hs track at any time, so the buffer carries two such banks.

| `ac` deck (schematic) | ss_cold | ss_hot |
|---|---|---|
| T/H switch band, buffer output to hold node, stand-ins | 27.7 GHz | 25.0 GHz |
| T/H switch band, real comparators | 21.8 GHz | 19.5 GHz |
| hold node at 4 GHz against 100 MHz, every slice a stand-in | +7.2 dB | +5.6 dB |
| hold node at 4 GHz against 100 MHz, every slice whole | +6.1 dB | +4.5 dB |
| the same, whole slices, followers at 80 fingers | +7.6 dB | +5.9 dB |

The 1.1 dB lost at 4 GHz is more than the ISI margin of the top eye can take at ss_cold. The strobe's kick does not cause the loss. It moves the held difference by 6 to 7 mV on average at ss_cold (9.4 mV at most) and 2.7 mV at ss_hot, and the held common mode by +20 mV (ss_cold) and +50 mV (ss_hot), but all of it after the instant at which the eye is taken. The buffer's large-signal transfer is linear within 0.5 % over these levels. Note that the model's pulse runs load the tracking T/Hs with real comparators in a settled reset, so the static part of this load is already in the model. The part that is not in the model, the comparators' reset and strobe in every slice while another slice tracks, was not separated here.

## Mend tried

The buffer's followers and sinks were raised from 55 to 80 fingers (`spice/trials/rx_cml_buffer_follower.spice`, the schematic is unchanged), which raises the follower current by about 45 % and lowers the buffer's output resistance. It restores the 4 GHz response (+1.5 dB at both corners) but at the peaking code that the model found it over-equalises the chain.

| deck (schematic) | corner, wire | peaking code | cursor (mV) | residual ISI | smallest held eye (mV) | supply energy over the deck (pJ) |
|---|---|---|---|---|---|---|
| one, base | ss_hot, 1 | 2 | 88.7 | 0.076 | 39.7 | 58.0 |
| one, followers | ss_hot, 1 | 2 | 96.7 | 0.122 | 36.8 | 67.2 |
| one, base | ss_cold, 1 | 1 | 116.9 | 0.149 | 39.9 | 43.1 |
| one, followers | ss_cold, 1 | 1 | 130.9 | 0.207 | 25.3 | 50.0 |
| MEND_ROWS |

The followers cost 0.77 mW at ss_hot and 0.57 mW at ss_cold (0.048 and 0.036 pJ/bit, 8 % of the lane's 0.571 pJ/bit at ss_hot), and the kick at the strobe is unchanged because the hold node is unchanged. A larger hold capacitor of the T/H's own would lower the strobe's kick but would add to the same tracking load, so it was not run.

## Not tested

- The lane itself, the rail ripple and aggressor, and the trained trims, taps and phase.
- ss_hot with every slice whole, and the mend with every slice whole at wire = 2.
- A T/H with a larger own hold capacitor, smaller comparator input devices, and any change to the comparator's reset.
- The model's peaking search with the mend in place, which would pick the code that the mend needs.
