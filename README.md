# Seaglass-rx

Seaglass-rx is the line-side receiver of a short-reach PAM4 optical module's DSP chip, on the ASAP7 kit at 0.70 V ±5 % from 0 to 85 °C.
It takes 8 GBd PAM4 (16 Gb/s) from the module's TIA through the module trace and the DSP package.
A termination with ESD, a CTLE and a CML buffer equalise the channel, four NMOS track-and-holds sample it at 2 GS/s each, and four 4-bit flash sub-ADCs of 15 comparators (a floating-inverter amplifier ahead of a StrongARM latch) quantise the held values against a resistor reference ladder with offset and gain trims.
The SystemVerilog logic captures each sub-ADC on the next phase, retimes the codes to a 500 MHz word of 16 symbols, equalises them with a three-tap FFE and a one-tap look-ahead DFE, and corrects each sub-ADC's offset and gain in the background by sign-sign votes applied as current trims on its ladder.
A C++ model of the receiver, fed by block simulations at each corner, holds a bit-true copy of the logic, closes its loops, and finds the codes that the transistor lane then uses.

```
 TIA ─ channel ─ pads ─ rx_term ─ rx_ctle ─ rx_cml_buffer ─┬─ rx_track_hold 0 ─ 15 x rx_comparator ─┐
 (bench)  (bench)  (150 fF)                                ├─ rx_track_hold 1 ─ 15 x rx_comparator ─┤ thermometer
                                                           ├─ rx_track_hold 2 ─ 15 x rx_comparator ─┤ codes, 4 x 15
                                                           └─ rx_track_hold 3 ─ 15 x rx_comparator ─┘      │
 ph0..ph3 (bench, 2 GHz) ─ 4 x rx_clock_buffer             4 x rx_ref_ladder ◄── trim lines ──┐          ▼
 iref (bench) ─ rx_bias                                                                       └── rx_logic: capture, FFE, DFE,
 0.70 V ─ package R-L ─ on-die rail ─ IP and DSP aggressor (bench)                                 correction, sequencer, PRBS
```

## How a corner is run

The `lane`, `model` and `sndr` benches each make their own block runs at the corner, in their own run folder, every transistor carrying the threshold offset that the named seed alder draws for its instance path:

| block run | what the model takes from it |
|---|---|
| pulse responses of the front end at the four peaking codes, two T/Hs tracking on reset-state transistor stand-ins of the comparators | one pulse record a code |
| a clocked deck at each peaking code: the front end through the channel, four T/Hs switching on their own clock buffers, each loaded by one rx_comparator at m=15 clocked by its ckc, the die rail with the package and the aggressor, 36 symbols with full-swing steps of both polarities | each code's sampling shift, gain, held values 3 and 4 UI back, step term and offset (design note "Model: blind to the clocked front end") |
| the 60 comparators' thresholds by bisection from a 16 mV bracket (64 mV where one lies outside it), each on its share of the hold capacitance | the realised thresholds |
| two thresholds of sub-ADC 0 on its hold node | the sub-ADC gain, used for all four |
| the four ladders at every trim element | each trim line's weight on the 15 taps |
| `.noise` and a DC sweep of the front end | the front end's noise and large-signal transfer |

The bench writes the model's parameter file, and nothing that another bench wrote is read.
The `model` bench then trains the logic's bit-true C++ copy on the model from the untrimmed state with eight named noise seeds (peaking search, decision-free acquisition, then FFE, DFE and the trim loops until lock), and prints the worst of each training figure, the peak-distortion margin of `budget/pd_margin.py` over every seed's codes with the noise factor at which the worst eye closes, the wander of the trims over a million symbols after lock, and the pulse figures at the trained peaking code and sampling time.
The `lane` and `sndr` benches train the RTL itself, built with Verilator and linked with the model (`build/verilator/rx_trainer`), and every word of the RTL is checked against the bit-true copy in the same run.
The `lane` bench goes on to the whole transistor lane with the RTL's codes: the ladder lines tied from the RTL decoder's own patterns, and three copies of the RTL's capture flops co-simulated in the deck (ngspice's d_cosim with Icarus) at the rising edge of ph k+1 and 150 ps before and after it.
After the deck, the codes that each copy took are replayed through the whole RTL, started warm through its register bus, whose FFE, DFE and PRBS checker decide and count the bits over eight judged words (256 bits), with 12 decided symbols ahead of them for the checker's sync (design note "Lane: deck length and cost").
The lane also fits the ISI taps from -1 to +4 UI to its own held values, checks that the rail's ripple lies between 27 and 33 mVpp, and hands its held values to the model for the eye and margin agreement on the same symbols and codes.
Every phase starts high, so the lane's operating point finds the T/Hs tracking and the comparators in reset (design note "Lane: no operating point at ff_cold with the comparator's amplifier"), and every comparator output is held low through the operating point, since an output latch left at mid-rail stalls the first steps (design note "Lane: time step at ff_cold").
A zero here is 256 bits without error, not an error ratio.

## Results

Every figure below comes from the schematic (leaf netlists from xschem, no layout), or from the model fed by the schematic's block runs, with the named mismatch seed alder in every transistor.
The row figures below come from the CI run of revision ed5fa81 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/seaglass_rx.toml -j 8` on 8 cores, 2026-12-24, 2,086 s), which ended SIGNOFF OPEN with only the rows of the pending list missed and all four faults caught. The lane, SNDR and model tables come from `signoff sim signoff/seaglass_rx.toml lane model sndr model_samples -j 8` on revision d1d0718 (2026-12-24), whose circuits, logic and benches are those of ed5fa81 and whose figures the CI run printed again. The release check of revision ea31407 (section "Release check") ran before the trims' present lock rule and gears. The block figures of the buffer and T/H come from `signoff sim` on revision 7ddced8, whose circuits are those of ea31407.
The specification's limits are in `signoff/seaglass_rx.limits.toml`, and every row that is missed is listed in `signoff/pending` with its figure and reason.

The transistor lane (schematic), eight judged words (128 symbols) after start-up and sync, with the codes that the RTL found on the model, its bits decided and counted by the RTL replayed on the codes that the co-simulated capture flops took, in the `signoff sim` run of d1d0718 (CPU minutes from the CI run of ed5fa81, eight jobs on 8 cores):

| corner | errors / bits | errors, capture -150 / +150 ps | smallest eye at the T/H output (mV) | energy (pJ/bit) | ripple (mVpp) | peaking code | ISI tap at 3 UI (mV) | model eye against the lane (%) | model margin against the lane (%) | AMI eye against the lane (%) | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 256 | 0 / 0 | 55.49 | 0.8030 | 29.61 | 1 | 0.33 | 0.40 | 0.40 | 1.75 | 11.04 |
| ss_hot | 0 / 256 | 0 / 0 | 44.75 | 0.8028 | 28.92 | 2 | -0.09 | 5.01 | 5.01 | 7.85 | 10.87 |
| ss_cold | 0 / 256 | 0 / 0 | 53.66 | 0.6261 | 29.34 | 1 | 0.33 | 4.03 | 1.64 | 7.98 | 11.19 |
| ff_hot | 0 / 256 | 0 / 0 | 49.06 | 1.0755 | 29.55 | 2 | 0.05 | 2.85 | 2.85 | 17.87 | 10.87 |
| ff_cold | 0 / 256 | 0 / 0 | 62.48 | 0.8458 | 29.93 | 1 | 0.61 | 2.13 | 2.55 | 1.97 | 13.62 |
| ss_hot, wire = 2 | 0 / 256 | 0 / 0 | 44.92 | 0.8102 | 28.91 | 2 | -0.09 | 5.40 | 5.41 | 8.33 | 11.00 |
| ss_cold, wire = 2 | 0 / 256 | 0 / 0 | 54.06 | 0.6340 | 29.38 | 1 | 0.34 | 4.53 | 3.41 | 7.23 | 11.08 |

The errors are the checker's count, and a self-synchronising PRBS7 checker counts each wrong bit about three times.
The lane carries PRBS7 without error at all five corners with the capture at its edge and moved by 150 ps either way, and the slow-corner eye is 44.75 mV at ss_hot and 53.66 mV at ss_cold against 40.
The AMI receiver, loaded by pyibis-ami with the project's channel and the IBIS pin of the corner, gives the lane's eye within 2 % at tt and ff_cold, 7.8 to 8.3 % at the slow corners, and 17.87 % at ff_hot, where its eye is larger than the lane's for a cause not traced, against 20 %.
The buffer's output stage for the real load (design note "rx_cml_buffer follower slew into the real load") raised the eyes from 50.47, 43.27, 47.75, 48.12 and 58.27 mV (CI run of 661a68d) and brought the model within 5.5 % of the lane's eye and margin at every corner, against 15 % before.
The lane's energy rose from 0.5849 to 0.8029 pJ/bit at tt, within the 0.9 of the energy row, and the 0.6 pJ/bit stretch row is lost.

The blocks on their real load:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| buffer settling of a full-swing step to 2 mV, rise / fall (ps) | 101.4 / 100.3 | 106.8 / 95.9 | 121.4 / 112.9 | not run | 100.0 / 102.4 | at most 125 at ss_hot and ss_cold |
| buffer settling with wire = 2, rise / fall (ps) | 102.6 / 101.5 | 107.9 / 96.4 | 123.2 / 114.3 | not run | 101.0 / 103.5 | at most 125 at ss_hot and ss_cold |
| T/H tracking bandwidth behind the buffer (GHz) | 15.72 | 14.00 | 14.81 | 15.34 | 15.45 | at least 12 at ss_hot and ss_cold |
| sample left by the T/H reset, of 250 mV (mV) | 0.014 | 0.60 | 0.27 | 0.004 | 0.002 | |
| held value moved across a strobe until the last latch (mV) | 19.23 | 2.67 | 7.52 | 33.76 | 34.71 | at most 2 |
| last comparator latched after ck falls (ps) | 57.7 | 75.6 | 69.0 | 50.7 | 47.1 | before the reset, about 117 ps |

The buffer figures come from the buffer bench (at ss_hot on revision 9eff9ab, whose buffer, T/H, comparator and bench are those of 7ddced8), which loads the buffer with four slices, each a T/H with its 15 real comparators, on the rail's dip after an aggressor edge, and the T/H figures from the track_hold bench, which drives four T/Hs on their clock buffers from the real buffer (`signoff sim signoff/seaglass_rx.toml buffer track_hold sub_adc --corner C`, and the margin scan at ss_hot and ff_hot).
The followers and sinks are three times their old size and the buffer's pair carries twice its old current, so the step settles within the UI at both slow corners and the T/H tracks above 12 GHz, for 5.07 mA more at tt.
The held value shrinks at the strobe by 5 to 20 % of itself as the comparators' input channels form, which the gain trims carry, and no comparator change tried meets the 2 mV (design note "rx_comparator: strobe kick over the corners").

### Energy by block

The block benches at tt (`signoff sim signoff/seaglass_rx.toml BENCH --corner tt` on revision 7ddced8, schematic) give each block's share at 0.70 V and 16 Gb/s:

| block | bench figure at tt | pJ/bit |
|---|---|---|
| rx_term centre tap | iterm_ua 10.03 | 0.0004 |
| rx_bias | bias_own_ua 90.23 | 0.0039 |
| rx_ctle | ictle_ma 1.179 | 0.0516 |
| rx_cml_buffer with followers | ibuf_ma 7.923 | 0.3466 |
| 60 comparators at 2 GS/s | energy_fj 45.96 a decision | 0.3447 |
| four ladders with trims | iladder_ua 144.31 each | 0.0253 |
| four clock buffers | iclk_ua 301.5 each | 0.0528 |
| sum | | 0.8253 |

The lane at tt draws 0.8029 pJ/bit from the IP's own supply branch, 3 % under the sum, since each bench drives its block alone and the comparator bench decides a full-scale input at every strobe.
The buffer and the comparators take 42 % each. The buffer's followers and pair carry three and two times their old currents to settle a full-swing step into about 0.8 pF a side within the UI, and the comparators use 46 fJ a decision against the 30 fJ budgeted, because the floating-inverter amplifier's reservoir is charged from the rail at every strobe.

Every row of the specification and of the project at every corner, as the CI run of ed5fa81 printed it in `build/signoff/seaglass_rx/spec/values.csv` and as `doc/tools/results_table.tcl` tabulates that file (the flow rows come from the routed logic):

| row | wire | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| prbs_typical | 1 | bits | 0.0 | | | | | schematic, lane bench |
| prbs_typical_bits | 1 | bits | 256.0 | | | | | schematic, lane bench |
| prbs_corners | 1 | bits | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, lane bench |
| prbs_corners_bits | 1 | bits | 256.0 | 256.0 | 256.0 | 256.0 | 256.0 | schematic, lane bench |
| eye_th | 1 | mV | | 44.75 | 53.66 | | | schematic, lane bench |
| energy | 1 | pJ/bit | 0.803 | | | | | schematic, lane bench |
| energy_stretch | 1 | pJ/bit | 0.803 | | | | | schematic, lane bench |
| sndr | 1 | dB | | 22.48 | 23.76 | | | schematic, sndr bench |
| offset_trim_range | 1 | mV | 35.566 | 35.929 | 33.925 | 38.696 | 36.122 | schematic, trim bench |
| offset_trim_step | 1 | mV | 1.5439 | 1.5358 | 1.4956 | 1.6332 | 1.5708 | schematic, trim bench |
| gain_trim_range | 1 | % | 18.224 | 17.928 | 18.355 | 17.596 | 18.191 | schematic, trim bench |
| gain_trim_step | 1 | % | 0.3999 | 0.4233 | 0.4017 | 0.4375 | 0.3956 | schematic, trim bench |
| offset_after | 1 | mV | 1.029 | 0.2303 | 1.969 | 1.155e-14 | 1.751 | model on the schematic |
| gain_mismatch | 1 | % | 1.033 | 0.7798 | 3.363 | 3.331e-14 | 3.884 | model on the schematic |
| gain_mismatch_stretch | 1 | % | 1.033 | 0.7798 | 3.363 | 3.331e-14 | 3.884 | model on the schematic |
| convergence | 1 | symbols | 25856.0 | 41216.0 | 33024.0 | 20736.0 | 35072.0 | model on the schematic |
| pd_margin | 1 | mV | 19.88 | -20.12 | -0.62 | -0.15 | -11.74 | model on the schematic |
| model_eye_agreement | 1 | % | 0.4 | 5.01 | 4.03 | 2.85 | 2.13 | schematic, lane bench |
| model_budget_agreement | 1 | % | 0.4 | 5.01 | 1.64 | 2.85 | 2.55 | schematic, lane bench |
| ami_agreement | 1 | % | 1.75 | 7.85 | 7.98 | 17.87 | 1.97 | schematic, lane bench |
| logic_bench | 1 |  | 0.0 | | | | | RTL, logic bench, no transistor corner |
| logic_cases | 1 |  | 17.0 | | | | | RTL, logic bench, no transistor corner |
| logic_reset | 1 |  | 0.0 | | | | | RTL, logic bench, no transistor corner |
| flow_route | 1 |  | 0.0 | | | | | RTL, flow bench, no transistor corner |
| flow_slack_slow | 1 | ns | -15.4346 | | | | | RTL, flow bench, no transistor corner |
| flow_slack_fast | 1 | ns | -6.3787 | | | | | RTL, flow bench, no transistor corner |
| ibis_parse | 1 |  | 0.0 | | | | | schematic, ibis bench |
| eye_th_wire2 | 2 | mV | | 44.92 | 54.06 | | | schematic, lane bench |
| prbs_wire2 | 2 | bits | | 0.0 | 0.0 | | | schematic, lane bench |
| sndr_wire2 | 2 | dB | | 21.63 | 23.47 | | | schematic, sndr bench |
| pd_margin_wire2 | 2 | mV | 19.77 | -20.12 | -3.12 | -0.89 | -10.38 | model on the schematic |
| comparator_hold | 1 |  | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | schematic, comparator bench |
| comparator_threshold | 1 |  | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | schematic, comparator bench |
| hold_kick | 1 | mV | 19.233 | 2.674 | 7.524 | 33.762 | 34.708 | schematic, sub_adc bench |
| isi_tap_3 | 1 | mV | 0.33 | -0.09 | 0.33 | 0.05 | 0.61 | schematic, lane bench |
| track_bandwidth | 1 | GHz | | 13.9978 | 14.8148 | | | schematic, track_hold bench |
| buffer_settle_rise | 1 | ps | | 106.78420951 | 121.35954577 | | | schematic, buffer bench |
| buffer_settle_fall | 1 | ps | | 95.901445164 | 112.87360352 | | | schematic, buffer bench |
| buffer_settle_rise_wire2 | 2 | ps | | 107.87751042 | 123.21814728 | | | schematic, buffer bench |
| buffer_settle_fall_wire2 | 2 | ps | | 96.436066693 | 114.30044773 | | | schematic, buffer bench |
| pulse_isi | 1 |  | 0.044 | 0.0647 | 0.0826 | 0.0609 | 0.0466 | model on the schematic |
| pulse_peak | 1 | mV | 109.708 | 95.172 | 122.928 | 102.344 | 130.685 | model on the schematic |
| offset_after_typical | 1 | mV | 1.029 | | | | | model on the schematic |
| offset_trim_step_typical | 1 | mV | 1.5439 | | | | | schematic, trim bench |
| convergence_samples | 1 | symbols | 41216.0 | | | | | schematic, model_samples bench |
| flow_constraints | 1 |  | 0.0 | | | | | RTL, flow bench, no transistor corner |

The trim bench takes the worst over mismatch seeds alder, birch, cedar and elm (the later named seeds serve the model_samples bench only), and elm's draws give the largest offset and gain steps at every corner (1.5439 mV and 0.3999 % at tt, against 1.5172 mV and 0.3705 % in the CI run of eba0a4a), within the rows' 2 mV and 0.5 %.

The table above is from the CI run of ed5fa81, before the trims' votes came to skip the symbols on their levels. The model and model_samples figures of the present logic follow from `signoff sim signoff/seaglass_rx.toml lane model sndr model_samples logic -j 8` on revision 676a993 (2026-12-24, schematic), in which the lanes, SNDR and the logic bench gave the same results as in the table (0 errors, eyes 44.75 and 53.66 mV at the slow corners, 22.48 and 23.76 dB, 0 failed checks with 3 in listed misses).

The model rows are the worst over eight noise seeds, and their budget runs at every seed's codes on the clocked records. The convergence is the symbol count, from the start bit, after which every trim stays within one code of the range it covers over the second half of the 262,144-symbol training, read from each seed's trace, and the lock time is 16 times the lock word count. The model bench in that run printed (its CPU minutes with six benches side by side on 8 cores):

| corner | offset after correction (mV) | gain mismatch (%) | convergence (symbols) | lock time (symbols) | trim wander (codes) | pd_margin (mV) | Q at which the worst eye closes | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 1.009 | 1.506 | 24832 | 28848 | 0 | 19.77 | 7.14 | 4.24 |
| ss_hot | 0.7278 | 1.29 | 21760 | 28848 | 0 | -20.12 | 2.07 | 3.68 |
| ss_cold | 0.5657 | 3.253 | 27904 | 32944 | 0 | -2.89 | 0.00 | 3.90 |
| ff_hot | 1.155e-14 | 3.331e-14 | 20736 | 24752 | 0 | -0.15 | 0.00 | 3.97 |
| ff_cold | 1.465 | 3.515 | 27904 | 32944 | 0.7254 | -9.86 | 3.85 | 3.89 |
| tt, wire = 2 | 1.161 | 1.921 | 27904 | 32944 | 0 | 19.77 | 5.83 | 4.06 |
| ss_hot, wire = 2 | 0.6084 | 1.044 | 21760 | 28848 | 0 | -20.12 | 2.17 | 3.86 |
| ss_cold, wire = 2 | 0.7182 | 3.416 | 33024 | 37040 | 0 | -3.12 | 0.00 | 3.86 |
| ff_hot, wire = 2 | 4.441e-15 | 0 | 20736 | 24752 | 0 | -0.89 | 0.00 | 4.13 |
| ff_cold, wire = 2 | 1.815 | 4.004 | 47360 | 53424 | 0.9017 | -10.38 | 3.95 | 4.25 |

The model_samples bench in the same run trained the copy on the block runs of nine more mismatch seeds (birch, cedar, elm, maple, oak, rowan, spruce, yew and aspen) at tt and ff_cold with the same eight noise seeds. The worst convergence was 53,504 symbols at tt (oak) and 48,384 at ff_cold (elm) against 65,536, with lock by 57,520 and 53,424 symbols, offsets within 2.264 and 2.298 mV and gains within 4.216 % (spruce) and 7.716 % (elm), in 32.35 and 32.42 CPU minutes.
The same bench on the logic before this change, revision 00b7c9e, printed 82,176 at tt (oak) and 69,888 at ff_cold (rowan).
The gain_samples bench (the same script under another name) trains the copy on the block runs of six more mismatch seeds (acacia, quince, hemlock, ebony, rosewood and tamarind) at ss_hot, for the row `gain_mismatch_samples`. In `signoff sim signoff/seaglass_rx.toml gain_samples --corner ss_hot` on revision 361497d, whose logic is that of 676a993, it printed 2.647 % (acacia; quince 1.644, hemlock 1.084, ebony 0.8011, rosewood 1.222 and tamarind 1.701 %) against 2, in 40.37 CPU minutes, so the row is listed as unmet; none of the three changes to the trims' votes tried met 2 % at ss_hot over the seeds they were tried on (design note "Logic: gain mismatch at ss_hot over mismatch samples").
The trims now converge within 65,536 symbols at every corner and wire factor with seed alder and with the nine other seeds at tt and ff_cold. The trims' votes skip every symbol whose error is less than 16 from its level, because one step of an FFE tap can flip the sign of such a symbol's error and a trim step leaves its code as it is; with those votes the trims' sums followed c_main's one-step dither and stepped on after lock (section "Logic", design note "Logic: trims following the main tap's dither").
The lock waits until no trim has moved more than one code over four of its decisions, and the middle and slow gears step a gain only past twice the fast gear's share, so they hold it where the fast gear left it (design note "Logic: trims still settling with other mismatch samples").
With seed alder the gain mismatch at tt and ss_hot and the margin at tt and ss_cold are worse than on d1d0718, and the gain mismatch at ss_cold and ff_cold and the margin at ff_cold are better, as the design note and the pending list give.
The gain mismatch meets 2 % at tt and ss_hot with seed alder, with the fast gear's gain step at 6.25 % of its window (design review RQ-1), but other mismatch samples miss it at tt (4.216 % over the nine samples of the model_samples bench) and at ss_hot (2.647 % over the six samples of the gain_samples bench), and it misses at ss_cold and ff_cold, where the sign-sign votes balance where the thresholds lie rather than where the row's least-squares fit is best (design note "Logic: gain step's share of its window").
At ff_hot every symbol of each level reads one code in all four sub-ADCs, so the row's noiseless level fit returns the same line for all four and reads 1e-14, and the eight seeds' figures agree, while the gains differ by 4.06 % through the thresholds (design note "Model: identical seeds and a zero residual at ff_hot"). That figure is not taken as a measured match.
In the same run the model's bit-true PRBS checker counted no error in about 470,000 bits a seed at every other corner, but 27, 33, 0, 33, 36, 36, 45 and 0 errors in 472,682 bits over the eight seeds at ff_hot, and 0 to 9 with wire = 2, about 3e-5 as an estimate with the stated noise and jitter. Every wrong decision is an outer symbol of sub-ADC 3 read as code 10 and decided inner. The acquisition sets c_main so that the slicer between the inner and outer levels lies at the mean |x| of the levels, and at ff_hot, where the front end uses about half the flash's full scale and every level reads one code (x = 3 and 7), that mean is code 10 itself. With c_main 409 the slicer lies just above it, and the sign-sign vote on c_main balances anywhere from 342 to 438, so it cannot move the slicer off the code (design note "Model: errors at ff_hot under a 20 mV margin", pending item `model_errors_ff_hot`).

The peak-distortion margin evaluates the model's own held-value equation at the lane's sampling instant (design review RR-1), and takes each opening about the logic's slicer, as twice the distance from the slicer to the nearer of the two levels' worst values, since the logic decides there and not at the middle of the two levels (design note "Model: errors at ff_hot under a 20 mV margin"). It reads 19.77 mV at tt and misses at every corner. The terms of the worst eye at each corner, as the model bench printed them in the `signoff sim` run of 676a993 and `doc/tools/margin_terms.tcl` tabulates them, beside the plan's typical budget:

| term (mV unless stated) | plan, typical | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| worst eye (codes, sub-ADC, offset, levels) | | juniper, sub-ADC 0, -0.10 UI, levels 0 and 1 | alder, sub-ADC 3, +0.10 UI, levels 2 and 3 | cherry, sub-ADC 1, +0.10 UI, levels 2 and 3 | alder, sub-ADC 2, -0.10 UI, levels 0 and 1 | alder, sub-ADC 1, +0.10 UI, levels 2 and 3 |
| level centres apart | 78 | 65.44 | 51.65 | 63.9 | 57.61 | 71.05 |
| enumerated cursors | 10 (ISI) | 17.22 | 10.41 | 40.7 | 12.61 | 24.47 |
| tail |  | 1.684 | 1.704 | 0.419 | 2.803 | 1.503 |
| memory bound |  | 0.782 | 0.892 | 1.024 | 0.649 | 0.665 |
| slicer off the eye's centre |  | 27.98 | 7.075 | 23.04 | 29.54 | 8.414 |
| opening about the slicer without noise | 68 | 17.78 | 31.57 | -1.274 | 12 | 35.99 |
| σ, front end |  | 1.078 | 0.9002 | 0.9985 | 1.144 | 1.211 |
| σ, comparators |  | 1.03 | 1.001 | 0.9644 | 1.117 | 1.081 |
| σ, jitter on the slope |  | 0.2853 | 0.4634 | 0.8416 | 0.2371 | 0.3921 |
| Q × σ on each edge | 7.6 | 7.211 | 6.762 | 7.711 | 7.678 | 7.934 |
| opening about the slicer with noise, ahead of the quantiser | 53 | 3.464 | 18.09 | -17.07 | -3.281 | 20.32 |
| quantised opening without noise |  | 19.77 | 19.88 | -1.641 | 39.85 | 30.14 |
| quantised opening, pd_margin | 30 | 19.77 | -20.12 | -2.89 | -0.15 | -9.86 |
| noise factor at which the worst eye closes |  | 7.14 | 2.07 | 0.00 | 0.00 | 3.85 |
| clocked gain with compression, outer level |  | 0.9649 | 0.9748 | 0.9853 | 0.9216 | 0.9423 |
| slew on a full-swing step |  | -2.234 | -4.64 | -4.483 | -0.126 | -1.463 |
| memory bound a sample |  | 0.401 | 0.45 | 0.505 | 0.334 | 0.342 |
| offset left after the trims |  | -1.461 | -0.957 | -0.441 | 1.778 | 1.651 |
| opening without noise, gain set to zero |  | 14.7 | 35.51 | 1.059 | 5.599 | 30.26 |
| opening without noise, slew set to zero |  | 15.7 | 37.48 | 7.612 | 11.88 | 36.29 |
| opening without noise, memory set to zero |  | 18.57 | 32.45 | -0.245 | 12.66 | 36.66 |
| opening without noise, offset set to zero |  | 20.96 | 30.71 | 1.217 | 14.14 | 28.51 |
| quantised opening, gain set to zero |  | 19.77 | -20.12 | -2.891 | 39.85 | 30.14 |
| quantised opening, slew set to zero |  | 19.77 | -20.12 | -2.422 | -0.147 | -9.863 |
| quantised opening, memory set to zero |  | 19.77 | -20.12 | -2.891 | -0.147 | -9.863 |
| quantised opening, offset set to zero |  | 19.77 | -20.12 | -2.891 | -0.147 | 30.14 |

The slicer line is the distance of the slicer from the middle of the two levels' worst values ahead of the quantiser, where c_main scales the held values to the real flash's codes, so the quantised lines are the ones that decide.
At tt the worst eye, with the codes of noise seed juniper, holds one code about the slicer without noise and reads 19.77 mV, with the slicer 27.98 mV off the eye's middle.
At ss_hot and ff_cold the quantised eye about the slicer holds 19.88 and 30.14 mV without noise and reads -20.12 and -9.86 mV with 4.75 σ of noise, because the opening about the slicer ahead of the quantiser is then 18.09 and 20.32 mV, under one code on each side.
At ss_cold the enumerated cursors take 40.70 of the 63.90 mV between the level centres at +0.1 UI with the codes of noise seed cherry, and the slicer lies 23.04 mV off the eye's middle, so the front end (rx_ctle and the buffer's output stage) must hold its pulse flatter there and the slicer must be trained to the eye.
At ff_hot the slicer lies on code 10 itself, which is where the model's checker counts its errors.
The row stays in the pending list at every corner.
Rows at wire = 2 are the stretch rows of the doubled wire loads, which do not bind. The slow-corner eye holds 40 mV at wire = 2 and the lane carries PRBS7 without error there, and the SNDR holds 20 dB at both slow corners.

The margin scan (`make margin-scan` on revision 7ddced8, schematic with estimated wire loads) gives every figure at wire = 1, 1.5, 2 and 3 at ss_hot and ff_hot in "Margin scan against the wire factor" (doc/margin_scan.md).
Every lane in it carries PRBS7 without error, the smallest eye moves by under 1.1 mV from wire = 1 to 3, and the T/H bandwidth stays at 13.3 GHz or more.
Its convergence figures are the lock time, which the model bench printed as `converge_symbols` before revision 84e72b4, and its model figures are those of the gears of 7ddced8.
The SNDR at ff_hot falls to 19.51 dB at wire = 3, a corner and factor that no row holds. The make target stopped at its plot on the machine that ran it, because gnuplot was not installed there, and its table and plot were then written by the target's two commands from the same run folder.

![Margins against the wire factor](doc/plots/margin_wire.png)

![Lane eye at ss_cold, from the ss_cold lane of `signoff sim` on revision 7ddced8](doc/plots/lane_eye_ss_cold.png)

## Logic

The logic is in `rtl/` (top `rx_logic`), and `rtl/README.md` gives its ports, registers, sequencer states and clocking in tables.
After reset and the start bit, the sequencer settles, tries the four CTLE peaking codes (scoring each by how much the error of each sub-ADC's level changes from symbol to symbol while the offset trims sweep one LSB, with the main tap normalised to its own mean |x|), keeps the best, acquires each sub-ADC's offset against mid-code and its gain against the mean of the four without decisions, then adapts the FFE, the DFE and the trims by sign-sign votes until the taps have held still for eight windows and the trims for sixteen, four of their decisions.
An offset estimate beyond the trim range, or a trim held at an end code while its votes still pass D, raises that sub-ADC's out-of-range flag, also after lock.
Each sub-ADC's votes are summed over 256 of its own samples, and the common part of the gain votes goes to the main tap. The trims' votes skip every symbol whose error is less than 16 from its level, because one step of an FFE tap can flip such a symbol's sign and a trim step leaves its code as it is, while the taps vote on every symbol (design note "Logic: trims following the main tap's dither").
In TRAIN an offset steps past 12.5 % of its samples and a gain when its excess over the mean of the four passes 6.25 %. On lock the trims shift to a middle gear, in which each trim decides once every 1,024 samples of its sub-ADC, and 64 windows later to a slow gear, in which it decides once every 4,096 samples. Both step an offset past the same 12.5 % and a gain past 12.5 %, twice the share of TRAIN, so they hold the gains where the training left them (`rtl/README.md`, section "Gears of the trims", and design notes "Logic: gain step's share of its window", "Logic: trims still moving after 65,536 symbols" and "Logic: trims still settling with other mismatch samples").
A warm start loads stored codes through the register bus and starts at the PRBS check, as the lane does.
The PRBS checker synchronises itself on PRBS7 over Gray-coded PAM4, counts a dead input (seven zeros) as errors, and its clear keeps the sync.
For an input pair swapped on the board, control bit 6 (invert) hands the checker 3 − a in place of each decision. The sequencer sets it by itself when the checker has not synchronised 64 words into CHECK, and raises the sync time-out (status bit 11) when it is still out of sync 64 words later, so an input that the logic cannot decode ends with a flag and never in LOCK alone (design note "Logic: swapped input pair trains to LOCK and never decodes").

The logic's bench (`benches/logic.tcl`) builds the RTL with Verilator, links the C++ model, and closes the RTL's loops around it: the model takes the RTL's peaking code and its 152 ladder lines, not its codes, so a slip in the trim decoder shows in the analog.
Every word that the RTL processes is replayed through the model's bit-true copy of the logic and compared word by word (z, decisions, state, taps and trims).
It runs seventeen cases and the Icarus reset test, which counts every output bit that is unknown after reset. Two of the cases, a gain trim written 3 or 6 codes away after lock, fail and are kept as listed misses, whose failed checks the bench prints as `listed_misses` apart from `failures` (design note "Logic: slow gear for the trims after lock").
The nominal case runs a whole training of 262,144 symbols and checks that the trims converge within 65,536 symbols by the model bench's rule (25,856 symbols, with lock at 32,944, in the `signoff sim` run of 676a993).
The case `gain_spread` gives the four sub-ADCs gains of 1.04, 0.97, 1.025 and 0.955 and shows the mismatch before and after the correction, and the cases `swapped` and `swapped_one` swap every input pair, which the logic finds and inverts, or one sub-ADC's pair alone, which it cannot decode and flags.
A case beyond any physical range (an offset past the 160 mV full scale, a gain or front-end factor outside 0.5 to 2) is refused before any case runs.

`make trainer` builds the same closed loop around the RTL as a program, `build/verilator/rx_trainer`, which trains the RTL from the untrimmed state on a corner's parameter file and prints its codes in the format of `rx_model train` (`rtl/README.md`, section "Trainer").
It stops with a non-zero exit on any word that differs from the bit-true copy, and on a training that never locks.

## Model and budget

`model/` holds the C++ receiver model and `model/README.md` its commands and figures.
It reads the parameter file that the block runs write, and a missing, short or garbled file stops it with a message.
`budget/pd_margin.py` drives it for the peak-distortion margin.
The budget evaluates the model's own held-value equation, y(n) = T(gain u(n) + slew d(n)|d(n)| + offset + memory3 y(n−3) + memory4 y(n−4)), through the function `held_value` that the simulation also calls, at the instant where the lane samples (the trained phase plus the clocked shift) and 0.1 UI either side of it.
Every ISI pattern within ten symbols is enumerated with the step into each sample, and the earlier held values are bounded as the tail is.
Each sample is moved by 4.75 σ towards closing the eye ahead of the exact quantisation through the sub-ADC's realised thresholds, and the worst equalised opening is referred to the T/H output by the main tap.
For the worst eye the budget also prints its terms: the level spacing, the peak distortion of the enumerated cursors, of the tail and of the memory bound, the opening without noise, Q × σ with its parts, the opening with noise ahead of the quantiser and the quantised opening, and the openings with the clocked gain, slew, memory and offset each set to zero in turn (`model/README.md`, section "Terms of the worst eye").
σ combines the front end's noise from `.noise` at the corner's temperature, a stated comparator noise of 1.0 mV rms and a stated random jitter of 0.5 ps rms times the pulse slope, and the 4.75 σ corresponds to an estimated error ratio of 1e-6 at each eye edge.
No error ratio is measured here.

The model bench runs the budget at the codes of all eight noise seeds and prints the worst margin, and bisects the noise factor Q at which that worst eye closes (`pd_margin_close_q`), so a margin near its limit shows how far it is from failing.
A parameter file whose last line has no newline (a file cut inside a number), a codes file with a tap outside its register range, and a training that never locks each stop the model with a message and a non-zero exit.

## IBIS and AMI views

`ibis/seaglass_rx.ibs` is the IBIS file of the receiver's input, generated by `ibis/make_ibis.tcl` from ngspice sweeps of rx_term with its ESD and pads at tt, ss_hot and ff_cold (the typ, min and max columns), with C_comp from the input's admittance and the clamp curves from −Vdd to 2 × Vdd with the other pin and the centre tap held at the centre tap's rest voltage.
`make ibis` regenerates it, and the `ibis` bench regenerates it in its run folder, reads it back with pyibis-ami's parser (`parse_errors`), and compares it with the committed file.
The datasheet gives its figures and how you use it.

`model/ami/` builds the receiver model as an IBIS-AMI receiver (`make ami`, a g++ shared library with `AMI_Init`, `AMI_GetWave` and `AMI_Close`, and its `.ami` file), with the front end from the pad alone, fitted to pad runs at every corner and peaking code, so that the channel enters once.
The lane bench makes those pad runs at its corner, simulates the project's channel into the IBIS pin of the corner, loads the receiver with pyibis-ami (`model/ami/ami_eye.py`), and prints the AMI receiver's eye against the lane's on the same symbols (`ami_eye_error_pct`).
`model/ami/README.md` is its guide.
pyibis-ami 10.1.0 is pinned and installed from PyPI into `build/venv` by `make venv`.

## Logic in the kit's flow

`flow/flow.tcl` takes the RTL through the asap7 platform of the stock OpenROAD flow in `$FLOW_HOME`, which it copies into its run folder at run time, with the constraints of `flow/rx_logic.sdc`: the four phase clocks at 2 GHz, the word clock generated from ph[0] divided by four, and the slow and fast corners with a 5 % derate.
The `flow` bench (`benches/flow.tcl`, 8 OpenROAD threads unless `FLOW_THREADS` says otherwise) runs it, stops after synthesis when its check of the constraints finds an unclocked register or an untimed endpoint, counts the routing violations, and times the routed design with one corner loaded at a time.
The floorplan runs at 35 % utilisation with PLACE_DENSITY 0.45 and one site of padding on each side of every cell, and detailed routing takes the access points that global routing stored, which cut the bench from 127.56 to 96.74 CPU minutes on 4 threads in a bench run of revision da5c93d (design note "Flow: run time of the logic").
In the CI run of ed5fa81 the logic synthesised to 33,556 cells on a die of 106.73 µm square, and the routed logic has no violation and no constraint problem, but it misses its setup slack by 15.43 ns at the slow corner and 6.38 ns at the fast one (15.87 and 6.53 ns in the CI run of eba0a4a, before the present lock rule and gears, and 16.35 and 6.72 ns in the release check of ea31407), because the capture hop and one word-clock path need pipelining in the RTL (design note "Logic: timing in the kit's flow").
A pipelined revision of the logic (b46bbc6, not in the main line) reached -3.20 and -0.48 ns after the clock tree, but its gain loop fails the logic bench's hold case, so it is held back (the same design note).
`doc/plots/flow_layout.py` draws the routed block from the bench's GDS.

![Routed logic, from the flow bench on revision da5c93d](doc/plots/flow_layout.png)

## Run time

Every bench makes its own block runs: the pulse records on the old reset-state stand-ins, the clocked records on the clocked stand-in (one rx_comparator at m=15 on each T/H), the comparator thresholds by bisection from a 16 mV bracket, the hold-node search, the ladders, noise and transfer, with their independent decks side by side as single-thread ngspice runs.
The lane deck is a single-thread ngspice run with the KLU solver and steps of up to 3 ps to 19.5 ns, with the comparator outputs held low through the operating point.
At ff_cold it runs in 2 ps steps from its start, because a latch there regenerates within one 3 ps step at a strobe deep in the run, and at any other corner the bench runs a deck again with a 1 Tohm shunt on every node where it finds no operating point, or in 2 ps steps where 3 ps steps stop (design notes "Lane: deck length and cost" and "Lane: time step at ff_cold").
Each command bench prints its own CPU minutes (`cpu_minutes`, the bench's process and every simulation it waited for). The table gives them from the CI run of ed5fa81 on a clean clone with an empty HOME, 8 jobs on 8 cores (2026-12-24):

| bench | CPU minutes a run | runs in CI |
|---|---|---|
| lane | 10.87 to 11.19 (tt 11.04), ff_cold 13.62, with about 0.5 for the AMI comparison | 7, the five corners at wire = 1 and ss_hot and ss_cold at wire = 2 |
| model | 3.08 to 3.38 (tt 3.20) | 10, the five corners at wire = 1 and 2, and 1 more at tt under the ladder fault |
| model_samples | 8.70, then three samples' block runs and 24 trainings; now nine samples' block runs, three side by side, and 72 trainings, 32.35 at tt and 32.42 at ff_cold in the `signoff sim` run of 676a993 | 2, at tt and ff_cold |
| gain_samples | six samples' block runs, three side by side, and 48 trainings: 40.37 at ss_hot in the `signoff sim` run of 361497d, not yet in a CI run | 1, at ss_hot |
| flow | 71.67 on 8 OpenROAD threads, 1,236 s of wall time, 547 s of it in routing | 1, and the flow fault's rerun, which stops after synthesis |
| sndr | 5.68 to 5.98 | 4, both slow corners at wire = 1 and 2 |
| trim | 1.13 to 1.44, over four named seeds | 5, and 1 more at tt under the trim decoder fault |
| sub_adc | 0.62 to 0.66 | 5, every corner |
| logic | 0.51 | 1 |
| ibis | 0.01 | 1 |

The deck benches print no CPU time. Timed with `/usr/bin/time` around `signoff sim signoff/seaglass_rx.toml BENCH --corner C` on revision 7ddced8, the buffer bench took about 1.8 CPU minutes a run and the track_hold bench about 1.25, and the comparator bench runs in seconds.
Detailed routing is most of the flow's cost, and its first two iterations take about 53 CPU minutes at every utilisation, density and padding tried (design note "Flow: run time of the logic").
On the machine of the CI run of 661a68d, which took about 1.8 times as long for the same benches, the lane at tt would take about 29 CPU minutes, over the 24 that the plan gives its deck, and the model bench about 8.2, over its 7, so both stay in the pending list (`lane_run_time`, `block_run_time`).

signoff starts its jobs in the order of the locked rows, so the flow starts after the lanes, SNDR, trims, models and the logic bench, about 15 minutes into the run, and it is the longest path.
In the CI run of 9e6ed14 every other bench had ended 33 minutes after CI started. That run gave the flow bench a thread a core, which it took from `nproc`. signoff gives its jobs an OMP_NUM_THREADS of 1, which `nproc` reads, so OpenROAD routed on one thread, and the run was stopped 44 minutes in (design note "Flow: thread count from nproc"). Every figure that it had printed by then equals the release check's.
In the release check, on 4 threads, the flow started 22 minutes in and ended 67 minutes in, and the whole check took 4,372 s with the build.
The CI run of eba0a4a, with the flow on 8 threads, took 5,510 s (91.8 minutes) with the build and the project's tests, on a machine on which the benches took about twice their CPU minutes in the CI run of 9e6ed14 (lane at tt 29.18 against 15.73 and ff_cold 36.48 against 19.30, model at tt 10.07 against 4.12, sndr 14.99 to 16.86, trim 3.09 to 3.75, sub_adc 1.96 to 2.28, logic 1.27). There the flow started 30 minutes in and ended 85 minutes in, after 208.48 CPU minutes and 3,256 s of its own (1,592 s in routing), every other bench had ended 65 minutes in, and the faults' reruns ended the run. That is within the limit of 120 minutes but over the 70 minutes allowed on 8 cores and far over the aim of 30 (pending item `ci_time`). The bench now gives OpenROAD a fixed 8 threads: alone on the machine (`signoff sim signoff/seaglass_rx.toml flow` on revision 73e8ffc with FLOW_THREADS=8) it took 1,511 s and 116.89 CPU minutes, detailed routing 893 s against 1,281 s on 4 threads, with the same slack to the picosecond, no routing violation and about 12 GB at its peak.
The CI run of ed5fa81, with the model_samples bench added, took 2,086 s (34.8 minutes) with the build and the project's tests, on 8 cores of a machine on which the benches took about 0.7 times their CPU minutes in the CI run of 9e6ed14 (lane at tt 11.04 against 15.73, model at tt 3.20 against 4.12). There the flow started about 11 minutes in and ended 32 minutes in, every other bench had ended 27 minutes in, and the faults' reruns took the last 163 s. That is within the 70 minutes allowed on 8 cores and over the aim of 30 (pending item `ci_time`). On the machine of the CI run of eba0a4a, where the benches took 2.6 to 3.1 times as long, that run took 91.8 minutes without the model_samples bench.
The CI run of d04a2d4, with the flow at its earlier settings, took 4,076 s and passed. The CI run of aba366d took 64.1 minutes on 8 cores, within the limit of 70 but over the aim of 30 (pending item `ci_time`).
A fault runs its row at each of the row's corners, so the ladder and trim decoder faults are judged on the project's rows `offset_after_typical` and `offset_trim_step_typical`, which hold the same figures and limits at tt alone, while `offset_after` and `offset_trim_step` still hold every corner.

## Plots

The plots below come from the tt lane's run folder of `signoff sim signoff/seaglass_rx.toml lane --corner tt` on revision 7ddced8, with the generators in `doc/plots/`: the lane's eye and the model's margin against the sampling offset at the RTL's codes. The RTL's training on the model comes from the tt lane of the `signoff sim` run of 676a993, with the present trims' votes, lock rule and gears. The channel loss comes from the channel bench.

![Lane eye at tt](doc/plots/lane_eye_tt.png)

![Training at tt](doc/plots/training_tt.png)

![Margin scan at tt](doc/plots/margin_scan_tt.png)

![Channel loss](doc/plots/channel_loss.png)

## Tools

You need the machine's `signoff` command, which is the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits.
Only a run whose last line reads SIGNOFF PASS is signed off.
Until every part is built the run ends SIGNOFF OPEN, with each unmet row listed in `signoff/pending` and printed.
The build also uses ngspice 45 with its d_cosim library for Icarus, xschem, Icarus Verilog 13, Verilator, g++, tclsh with tcllib, gnuplot, GNU make, Python 3 with NumPy ($PYTHON_EXE) and its venv module, pyibis-ami 10.1.0 from PyPI, and OpenROAD with its flow scripts ($FLOW_HOME), Yosys and KLayout.
`.ci/run` installs tcl, tcllib, gnuplot, make, g++, Verilator, Python 3 with NumPy, venv and pip, and xschem from Debian's packages, uses `/usr/bin/python3` where $PYTHON_EXE is not set, and `make venv` installs pyibis-ami from PyPI.
It only checks the tools that Debian does not serve as the project needs them: ngspice, where Debian's 44 lacks the d_cosim library for Icarus (`ivlng.so`), Icarus Verilog, where Debian's 12 never finishes the logic's reset test, and `signoff`, OpenROAD with its flow, Yosys and KLayout, which are the machine's own.

## Release check

`make release` runs `signoff run signoff/seaglass_rx.toml --release -j 8`, in which nothing may be open, outside CI.
On a clean clone of revision ea31407 with an empty HOME (2026-12-23, 4,372 s of wall time on 8 cores with the build) it ended SIGNOFF FAIL.
The lock of the limits passed, all four planted faults were caught, and 34 of the 39 items of the specification passed.
The five that failed are the rows that `signoff/pending` holds, which the release bars count as failures:

| row | worst figure | limit | why it is open |
|---|---|---|---|
| pd_margin | -38.44 mV at ss_cold, 19.88 mV at tt | at least 20 | the slicer lies where c_main puts the mean of the levels, off the eye's middle, and the front end's pulse moves across ±0.1 UI at ss_cold |
| gain_mismatch | 3.349 % at ff_cold | at most 2 | the sign-sign votes balance where the thresholds lie, not at the row's fit |
| hold_kick | 34.708 mV at ff_cold | at most 2 | the comparators' input channels form at the strobe on the floating hold node |
| flow_slack_slow | -16.3495 ns | at least 0 | the capture hop and a word-clock path need pipelining in the RTL |
| flow_slack_fast | -6.7238 ns | at least 0 | the same paths |

The release check has not been run on the logic of revision d1d0718 or of 676a993, which move the model rows: in the `signoff sim` run of 676a993 the margin's worst is -20.12 mV at ss_hot (-9.86 at ff_cold, -2.89 at ss_cold), the gain mismatch's 3.515 % at ff_cold, and the added row `convergence_samples` reads 53,504 symbols at tt and 48,384 at ff_cold, and every row of the release check is met or missed there as in the release check. The row `gain_mismatch_samples`, added on revision 361497d, reads 2.647 % at ss_hot and would be a sixth failure.

The project's own items in `signoff/pending` (run time, stand-ins, the second AMI channel, the model's errors at ff_hot, the comparator offset, the gain kick cases and the stretch rows) are not rows of the specification, and each gives its figure and reason there.

## Commands

Run the transistor lane at the typical corner:

```
make lane
```

Run the project's tests and then the whole sign-off:

```
make test
```

Run the wire-load margin scan at ss_hot and ff_hot, with wire at 1, 1.5, 2 and 3, outside CI:

```
make margin-scan
```

It runs the lane, sndr, model, track_hold, comparator, clock_buffer and sub_adc benches at both corners and every wire factor, which takes hours of CPU, and leaves its runs in `build/margin_scan/`.
`doc/tools/margin_scan.tcl` then tabulates every figure against the wire factor in `doc/margin_scan.md`, and `doc/plots/margin_scan_wire.tcl` draws the margins in `doc/plots/margin_wire.png`.
Both read the `values.csv` that `signoff sim` leaves and, with `-printed`, what it printed, which holds the figures of the benches that no row holds.
They stop with a message on a missing file, a file without rows or a line they cannot parse.
A run that failed is marked in the table's cells and listed under its failed runs, and the plot leaves its point out.
The target exits with the code of `signoff sim`, which is not zero when a row is missed at any wire factor, after it has written the table and the plot.

Regenerate the IBIS file, build the AMI receiver (with the IBIS file, library and parameter file side by side in `build/ibis_ami/`), or take the logic through the kit's flow:

```
make ibis
make ami
make flow
```

`make ami-channel` runs the lane at tt with the channel's loss raised 1.4 times, for the AMI receiver's eye against the lane's on a second channel, outside CI.

`make netlist` writes the leaf netlists from the xschem schematics into `build/xschem/`, `make model` builds `model/rx_model`, and `make trainer` builds the RTL trainer `build/verilator/rx_trainer`.
While you work on one block, `signoff sim signoff/seaglass_rx.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each, and the project's transistor symbols |
| spice/ | rx_sub_adc and rx_lane, hand-written SPICE above the leaves |
| rtl/, tb/ | SystemVerilog logic, its Verilator bench and trainer, reset test and trim-pattern program |
| model/, budget/ | C++ receiver model with its AMI receiver in model/ami, and the Python peak-distortion budget |
| ibis/ | IBIS generator and the generated IBIS file |
| flow/ | OpenROAD flow script and constraints of the logic |
| benches/ | ngspice decks and the Tcl bench scripts that signoff runs, and in benches/lib the Tcl that several benches source, with the lane's capture and replay wrapper |
| channel/ | channel, package, aggressor and TIA stimulus, with the fit scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the margin scan's table, plots with their generators, the table scripts in doc/tools, and in doc/studies the held-level and stand-in study scripts that the notes cite, which CI does not run |
| tests/ | the project's own tests, their inputs in tests/cases and the planted faults in tests/faults |
