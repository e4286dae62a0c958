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
They come from `.ci/run` on a clean clone of revision 661a68d with an empty HOME (`signoff run signoff/seaglass_rx.toml -j 8`, 2026-12-22), which ended SIGNOFF OPEN with every missed row in the pending list and the three planted faults caught. The same figures came from `signoff sim` of the lane on revision f9e80fc and of the model, sndr, sub_adc and track_hold benches on revision e2a3d01, whose circuits and benches are those of 661a68d.
The specification's limits are in `signoff/seaglass_rx.limits.toml`, and every row that is missed is listed in `signoff/pending` with its figure and reason.

The transistor lane (schematic), eight judged words (128 symbols) after start-up and sync, with the codes that the RTL found on the model, its bits decided and counted by the RTL replayed on the codes that the co-simulated capture flops took:

| corner | errors / bits | errors, capture -150 / +150 ps | smallest eye at the T/H output (mV) | energy (pJ/bit) | ripple (mVpp) | peaking code | ISI tap at 3 UI (mV) | eye against the model (%) | margin against the model (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 256 | 0 / 0 | 50.47 | 0.5849 | 29.67 | 2 | -0.21 | 12.16 | 10.33 |
| ss_hot | 0 / 256 | 0 / 0 | 43.27 | 0.5723 | 28.98 | 2 | 0.00 | 2.03 | 2.03 |
| ss_cold | 0 / 256 | 0 / 0 | 47.75 | 0.4535 | 29.40 | 1 | 0.32 | 14.99 | 12.59 |
| ff_hot | 0 / 256 | 0 / 0 | 48.12 | 0.7859 | 29.50 | 3 | -0.20 | 5.82 | 4.42 |
| ff_cold | 0 / 256 | 0 / 0 | 58.27 | 0.6305 | 29.95 | 2 | 0.06 | 7.68 | 7.36 |
| ss_hot, wire = 2 | 0 / 256 | 0 / 0 | 43.62 | 0.5794 | 28.99 | 2 | -0.03 | 0.85 | 0.85 |
| ss_cold, wire = 2 | 0 / 256 | 0 / 0 | 48.12 | 0.4605 | 29.39 | 1 | 0.33 | 15.01 | 19.44 |

The errors are the checker's count, and a self-synchronising PRBS7 checker counts each wrong bit about three times.
The lane carries PRBS7 without error at all five corners with the capture at its edge and moved by 150 ps either way, and the slow-corner eye is 43.27 mV at ss_hot and 47.75 mV at ss_cold against 40.
Each T/H now resets its hold node between the decision and its reconnection (design note "rx_track_hold: reset of the hold node"), which took the fitted tap at 3 UI from 5.49 to 0.32 mV at ss_cold and from 2.08 to -0.21 mV at tt, and the slow-corner eyes from 36.55 and 35.66 mV (CI run of 6baf43e).
The model's eye and margin lie within 15 % of the lane's at every corner.

The blocks on their real load:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| T/H tracking bandwidth behind the buffer (GHz) | 8.76 | 6.16 | 8.37 | 7.77 | 9.66 | at least 12 at ss_hot and ss_cold |
| sample left by the T/H reset, of 250 mV (mV) | 0.009 | 0.39 | 0.20 | 0.003 | 0.002 | |
| held value moved across a strobe until the last latch (mV) | 18.61 | 3.14 | 8.37 | 33.57 | 34.24 | at most 2 |
| last comparator latched after ck falls (ps) | 62.2 | 80.5 | 73.8 | 58.2 | 51.3 | before the reset, about 119 ps |

The T/H figures come from the track_hold bench (ss_hot and ss_cold in the CI run, the other corners from the same bench on revision 958fcbe, design note "rx_track_hold: reset of the hold node"), which drives four T/Hs on their clock buffers from the real buffer, each with its 15 real comparators, and the kick figures from the sub_adc bench.
The bandwidth is short at both slow corners, because the buffer's followers take about three quarters of the delay into 383 fF a slice (design note "rx_track_hold: tracking bandwidth on the real load"), and the buffer's output stage for the real load is still open (design note "rx_cml_buffer follower slew into the real load").
The held value shrinks at the strobe by 5 to 20 % of itself as the comparators' input channels form, which the gain trims carry, and no comparator change tried meets the 2 mV (design note "rx_comparator: strobe kick over the corners").

### Energy by block

The block benches at tt (`signoff sim signoff/seaglass_rx.toml BENCH --corner tt` on revision a9e581b, schematic) give each block's share at 0.70 V and 16 Gb/s:

| block | bench figure at tt | pJ/bit |
|---|---|---|
| rx_term centre tap | iterm_ua 10.03 | 0.0004 |
| rx_bias | bias_own_ua 90.23 | 0.0039 |
| rx_ctle | ictle_ma 1.179 | 0.0516 |
| rx_cml_buffer with followers | ibuf_ma 2.850 | 0.1247 |
| 60 comparators at 2 GS/s | energy_fj 45.96 a decision | 0.3447 |
| four ladders with trims | iladder_ua 144.31 each | 0.0253 |
| four clock buffers | iclk_ua 268.3 each | 0.0470 |
| sum | | 0.5976 |

The lane at tt draws 0.5849 pJ/bit from the IP's own supply branch, 2 % under the sum, since each bench drives its block alone and the comparator bench decides a full-scale input at every strobe.
The comparators take 58 % of the energy, at 46 fJ a decision against the 30 fJ budgeted, because the floating-inverter amplifier's reservoir is charged from the rail at every strobe.

Every row of the specification and of the project at every corner, as the CI run of 661a68d printed it in `build/signoff/seaglass_rx/spec/values.csv` and as `doc/tools/results_table.tcl` tabulates that file:

| row | wire | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from |
|---|---|---|---|---|---|---|---|---|
| prbs_typical | 1 | bits | 0.0 | | | | | schematic, lane bench |
| prbs_typical_bits | 1 | bits | 256.0 | | | | | schematic, lane bench |
| prbs_corners | 1 | bits | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, lane bench |
| prbs_corners_bits | 1 | bits | 256.0 | 256.0 | 256.0 | 256.0 | 256.0 | schematic, lane bench |
| eye_th | 1 | mV | | 43.27 | 47.75 | | | schematic, lane bench |
| energy | 1 | pJ/bit | 0.5849 | | | | | schematic, lane bench |
| energy_stretch | 1 | pJ/bit | 0.5849 | | | | | schematic, lane bench |
| sndr | 1 | dB | | 21.66 | 23.11 | | | schematic, sndr bench |
| offset_trim_range | 1 | mV | 35.566 | 35.929 | 33.925 | 38.696 | 36.122 | schematic, trim bench |
| offset_trim_step | 1 | mV | 1.5172 | 1.5124 | 1.4674 | 1.6098 | 1.5434 | schematic, trim bench |
| gain_trim_range | 1 | % | 18.224 | 17.928 | 18.355 | 17.596 | 18.191 | schematic, trim bench |
| gain_trim_step | 1 | % | 0.3705 | 0.4157 | 0.3652 | 0.4319 | 0.3619 | schematic, trim bench |
| offset_after | 1 | mV | 1.732 | 1.183 | 1.023 | 1.134 | 1.29 | model on the schematic |
| gain_mismatch | 1 | % | 3.069 | 2.57 | 2.131 | 2.778 | 0.4543 | model on the schematic |
| gain_mismatch_stretch | 1 | % | 3.069 | 2.57 | 2.131 | 2.778 | 0.4543 | model on the schematic |
| convergence | 1 | symbols | 28848.0 | 47280.0 | 30896.0 | 32944.0 | 34992.0 | model on the schematic |
| pd_margin | 1 | mV | 1.85 | 16.35 | 4.0 | -4.71 | 34.8 | model on the schematic |
| model_eye_agreement | 1 | % | 12.16 | 2.03 | 14.99 | 5.82 | 7.68 | schematic, lane bench |
| model_budget_agreement | 1 | % | 10.33 | 2.03 | 12.59 | 4.42 | 7.36 | schematic, lane bench |
| logic_bench | 1 |  | 0.0 | | | | | RTL, logic bench, no transistor corner |
| logic_cases | 1 |  | 14.0 | | | | | RTL, logic bench, no transistor corner |
| logic_reset | 1 |  | 0.0 | | | | | RTL, logic bench, no transistor corner |
| eye_th_wire2 | 2 | mV | | 43.62 | 48.12 | | | schematic, lane bench |
| prbs_wire2 | 2 | bits | | 0.0 | 0.0 | | | schematic, lane bench |
| sndr_wire2 | 2 | dB | | 19.71 | 24.45 | | | schematic, sndr bench |
| pd_margin_wire2 | 2 | mV | -17.57 | 0.0 | 17.35 | 18.08 | 14.8 | model on the schematic |
| comparator_hold | 1 |  | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | schematic, comparator bench |
| comparator_threshold | 1 |  | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | schematic, comparator bench |
| hold_kick | 1 | mV | 18.612 | 3.142 | 8.369 | 33.565 | 34.243 | schematic, sub_adc bench |
| isi_tap_3 | 1 | mV | -0.21 | 0.0 | 0.32 | -0.2 | 0.06 | schematic, lane bench |
| track_bandwidth | 1 | GHz | | 6.15621 | 8.37369 | | | schematic, track_hold bench |
| pulse_isi | 1 |  | 0.0649 | 0.0575 | 0.0666 | 0.069 | 0.0867 | model on the schematic |
| pulse_peak | 1 | mV | 116.68 | 89.726 | 117.185 | 108.299 | 147.636 | model on the schematic |
| offset_after_typical | 1 | mV | 1.732 | | | | | model on the schematic |
| offset_trim_step_typical | 1 | mV | 1.5172 | | | | | schematic, trim bench |

The model rows are the worst over eight noise seeds, and their budget runs at every seed's codes on the clocked records. With the T/H reset the margin fell at ss_cold from 17.42 to 4.00 mV and at ff_hot from 18.08 to -4.71 mV, and the gain mismatch after correction rose over 2 % at four corners (CI run of 6baf43e against this one), while the lane's eyes rose by 4 to 12 mV and its margin came within 12.6 % of the model's on the same symbols. The cause has not been found, and both rows stay in the pending list. The trims hold within one code of their own means over a million symbols after lock at every corner and wire factor (`trim_wander_codes` of 0 to 0.9959 in the model runs of that CI run).
The rows ami_agreement, flow_route, flow_slack_slow, flow_slack_fast and ibis_parse are not measured, because the AMI receiver, the logic's OpenROAD flow and the IBIS generator are not built.
Rows at wire = 2 are the stretch rows of the doubled wire loads, which do not bind. The slow-corner eye holds 40 mV at wire = 2 as well, and the SNDR at ss_hot with wire = 2 is 19.71 dB against 20.

In the runs of the design note "Blocks at doubled wire loads", made before the T/H reset and the benches on the real load, the blocks that read the wire factor kept every printed limit at wire = 2 but the hold kick, and the datasheet tabulates the margins at wire = 1 and 2 from the CI run of 21e0a69. Neither has been run again with the T/H reset.
The margin scan (`make margin-scan` on revision 494cd8e, schematic with estimated wire loads) gives every figure at wire = 1, 1.5, 2 and 3 at ss_hot and ff_hot in "Margin scan against the wire factor" (doc/margin_scan.md), with the static model records and the lane deck of that revision, and has not been run again with the clocked records or the T/H reset.

![Margins against the wire factor](doc/plots/margin_wire.png)

![Lane eye at ss_cold, from the ss_cold lane of the CI run of 661a68d](doc/plots/lane_eye_ss_cold.png)

## Logic

The logic is in `rtl/` (top `rx_logic`), and `rtl/README.md` gives its ports, registers, sequencer states and clocking in tables.
After reset and the start bit, the sequencer settles, tries the four CTLE peaking codes (scoring each by how much the error of each sub-ADC's level changes from symbol to symbol while the offset trims sweep one LSB, with the main tap normalised to its own mean |x|), keeps the best, acquires each sub-ADC's offset against mid-code and its gain against the mean of the four without decisions, then adapts the FFE, the DFE and the trims by sign-sign votes until the trims and taps hold still for eight windows.
An offset estimate beyond the trim range, or a trim held at an end code while its votes still pass D, raises that sub-ADC's out-of-range flag, also after lock.
Each sub-ADC's votes are summed over 256 of its own samples, and the common part of the gain votes goes to the main tap.
256 windows after lock the trims shift to a slow gear with sums over 1,024 samples and a dead band on the gains (`rtl/README.md`, section "Slow gear of the trims").
A warm start loads stored codes through the register bus and starts at the PRBS check, as the lane does.
The PRBS checker synchronises itself on PRBS7 over Gray-coded PAM4, counts a dead input (seven zeros) as errors, and its clear keeps the sync.

The logic's bench (`benches/logic.tcl`) builds the RTL with Verilator, links the C++ model, and closes the RTL's loops around it: the model takes the RTL's peaking code and its 152 ladder lines, not its codes, so a slip in the trim decoder shows in the analog.
Every word that the RTL processes is replayed through the model's bit-true copy of the logic and compared word by word (z, decisions, state, taps and trims).
It runs fourteen cases and the Icarus reset test, which counts every output bit that is unknown after reset. Two of the cases, a gain trim written 3 or 6 codes away after lock, fail and are kept as listed misses, whose failed checks the bench prints as `listed_misses` apart from `failures` (design note "Logic: slow gear for the trims after lock").
A case beyond any physical range (an offset past the 160 mV full scale, a gain or front-end factor outside 0.5 to 2) is refused before any case runs.

`make trainer` builds the same closed loop around the RTL as a program, `build/verilator/rx_trainer`, which trains the RTL from the untrimmed state on a corner's parameter file and prints its codes in the format of `rx_model train` (`rtl/README.md`, section "Trainer").
It stops with a non-zero exit on any word that differs from the bit-true copy, and on a training that never locks.

## Model and budget

`model/` holds the C++ receiver model and `model/README.md` its commands and figures.
It reads the parameter file that the block runs write, and a missing, short or garbled file stops it with a message.
`budget/pd_margin.py` drives it for the peak-distortion margin: every ISI pattern within ten symbols is enumerated at -0.1 and +0.1 UI, each sample is moved by 4.75 σ towards closing the eye ahead of the exact quantisation through the sub-ADC's realised thresholds, and the worst equalised opening is referred to the T/H output by the main tap.
σ combines the front end's noise from `.noise` at the corner's temperature, a stated comparator noise of 1.0 mV rms and a stated random jitter of 0.5 ps rms times the pulse slope, and the 4.75 σ corresponds to an estimated error ratio of 1e-6 at each eye edge.
No error ratio is measured here.

The model bench runs the budget at the codes of all eight noise seeds and prints the worst margin, and bisects the noise factor Q at which that worst eye closes (`pd_margin_close_q`), so a margin near its limit shows how far it is from failing.
A parameter file whose last line has no newline (a file cut inside a number), a codes file with a tap outside its register range, and a training that never locks each stop the model with a message and a non-zero exit.

## Run time

Every bench makes its own block runs, about 7 CPU minutes a corner: the pulse records on the old reset-state stand-ins, the clocked records on the clocked stand-in (one rx_comparator at m=15 on each T/H), the comparator thresholds by bisection from a 16 mV bracket, the hold-node search, the ladders, noise and transfer, with their independent decks side by side as single-thread ngspice runs.
The lane deck is a single-thread ngspice run with the KLU solver and steps of up to 3 ps to 19.5 ns, with the comparator outputs held low through the operating point.
At ff_cold it runs in 2 ps steps from its start, because a latch there regenerates within one 3 ps step at a strobe deep in the run, and at any other corner the bench runs a deck again with a 1 Tohm shunt on every node where it finds no operating point, or in 2 ps steps where 3 ps steps stop (design notes "Lane: deck length and cost" and "Lane: time step at ff_cold").
Each command bench prints its own CPU minutes (`cpu_minutes`, the bench's process and every simulation it waited for), and the table gives them from the CI run of 661a68d, whose figures are named under Results, with 8 jobs on 8 cores:

| bench | CPU minutes a run | runs in CI |
|---|---|---|
| lane | 27.51 to 30.08 (tt 28.08), ff_cold 35.18 | 7, the five corners at wire = 1 and ss_hot and ss_cold at wire = 2 |
| model | 7.53 to 9.68 (tt 8.51) | 10, the five corners at wire = 1 and 2, and 1 more at tt under the ladder fault |
| sndr | 16.49 to 17.66 | 4, both slow corners at wire = 1 and 2 |
| trim | 2.23 to 3.92 | 5, and 1 more at tt under the trim decoder fault |
| sub_adc | 1.87 to 2.25 | 5, every corner |
| logic | 0.95 | 1 |

The deck benches print no CPU time. The track_hold bench, run at ss_hot and ss_cold for track_bandwidth, took 138 to 197 CPU seconds a corner when it was timed on its own branch (design note "rx_track_hold: tracking bandwidth on the real load"), and the comparator bench runs in seconds.
The benches of the specification rows took about 392 CPU minutes, 205 of them in the seven lanes.
The lane and model benches were not timed alone on this revision. On revision 6baf43e, timed alone at tt with `/usr/bin/time`, the lane bench took 28.4 CPU minutes (its deck 1,272 s of wall time on a core of its own) against the 32 allowed to the bench and the 24 to its deck, and the model bench 8.55 CPU minutes against 7.
The block runs stay over their 6 CPU minutes a corner and the model bench over its 7 (design note "Model block runs: search cost").

The CI run of 661a68d took 65.3 minutes of wall time on 8 cores (3,920 s: the specification rows 3,488 s and the faults 305 s), within the limit of 70 and against the aim of 30.
A fault runs its row at each of the row's corners, so the ladder and trim decoder faults are judged on the project's rows `offset_after_typical` and `offset_trim_step_typical`, which hold the same figures and limits at tt alone, while `offset_after` and `offset_trim_step` still hold every corner. In the CI run of 6baf43e the ladder fault's five model runs took 15.5 minutes, and each of the two faults failed its row at every corner there (the worst offset after correction 32.84 to 68.95 mV against 4, the largest offset step 81.92 to 90.98 mV against 2).
The lanes at wire = 2 come late in the rows' order, so they started 27 minutes into the specification phase and ended it 31 minutes later.

## Plots

The plots below come from the tt lane's run folder of the CI run of 661a68d, with the generators in `doc/plots/`: the lane's eye, the RTL's training on the model, and the model's margin against the sampling offset at the RTL's codes. The channel loss comes from the channel bench.

![Lane eye at tt](doc/plots/lane_eye_tt.png)

![Training at tt](doc/plots/training_tt.png)

![Margin scan at tt](doc/plots/margin_scan_tt.png)

![Channel loss](doc/plots/channel_loss.png)

## Tools

You need the machine's `signoff` command, which is the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits.
Only a run whose last line reads SIGNOFF PASS is signed off.
Until every part is built the run ends SIGNOFF OPEN, with each unmet row listed in `signoff/pending` and printed.
The build also uses ngspice 45 with its d_cosim library for Icarus, xschem, Icarus Verilog 13, Verilator, g++, tclsh with tcllib, gnuplot, GNU make and Python 3 with NumPy ($PYTHON_EXE).
`.ci/run` installs tcl, tcllib, gnuplot, make, g++, Verilator, Python 3 with NumPy and xschem from Debian's packages, and uses `/usr/bin/python3` where $PYTHON_EXE is not set.
It only checks three tools, because Debian does not serve them as the project needs them: ngspice, where Debian's 44 lacks the d_cosim library for Icarus (`ivlng.so`), Icarus Verilog, where Debian's 12 never finishes the logic's reset test, and `signoff`, which is the machine's own.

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

`make netlist` writes the leaf netlists from the xschem schematics into `build/xschem/`, `make model` builds `model/rx_model`, and `make trainer` builds the RTL trainer `build/verilator/rx_trainer`.
While you work on one block, `signoff sim signoff/seaglass_rx.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each, and the project's transistor symbols |
| spice/ | rx_sub_adc and rx_lane, hand-written SPICE above the leaves |
| rtl/, tb/ | SystemVerilog logic, its Verilator bench and trainer, reset test and trim-pattern program |
| model/, budget/ | C++ receiver model and the Python peak-distortion budget |
| benches/ | ngspice decks and the Tcl bench scripts that signoff runs, and in benches/lib the Tcl that several benches source, with the lane's capture and replay wrapper |
| channel/ | channel, package, aggressor and TIA stimulus, with the fit scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the margin scan's table, plots with their generators, the table scripts in doc/tools, and in doc/studies the held-level and stand-in study scripts that the notes cite, which CI does not run |
| tests/ | the project's own tests, their inputs in tests/cases and the planted faults in tests/faults |
