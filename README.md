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

The `model` bench and the `lane` bench start with the same block runs at the corner, every transistor carrying the threshold offset that the named seed alder draws for its instance path: the front end's pulse responses at the four peaking codes, the 60 comparators' thresholds by bisection, the four ladders at every trim element, the sub-ADC gain at the hold node, the front end's noise from `.noise` and its large-signal transfer.
They write the model's parameter file, and the logic's bit-true copy trains on the model from the untrimmed state: peaking search, decision-free acquisition, then FFE, DFE and the trim loops until lock.
The `model` bench then prints the training figures and the peak-distortion margin of `budget/pd_margin.py`.
The `lane` bench goes on to the whole transistor lane with those codes: the ladder lines tied from the RTL decoder's own patterns, the RTL co-simulated in the deck (ngspice's d_cosim with Icarus) as three copies capturing at the rising edge of ph k+1 and 150 ps before and after it, each started warm through its register bus, and the errors and bits counted by the RTL's own PRBS checker over ten judged words (320 bits).
The model then takes the lane's held values on the same symbols and codes for the eye and margin agreement.
A zero here is 320 bits without error, not an error ratio.

## Results

Every figure below comes from the schematic (leaf netlists from xschem, no layout), or from the model fed by the schematic's block runs, with the named mismatch seed alder in every transistor, on 2026-12-20.
The figures marked CI come from `.ci/run` on a clean clone of revision 8964a2d (`signoff run signoff/seaglass_rx.toml`), and those marked sim from `signoff sim signoff/seaglass_rx.toml BENCH --corner C --at wire=1` runs.
The specification's limits are in `signoff/seaglass_rx.limits.toml`, and every row that is missed is listed in `signoff/pending` with its figure and reason.

The transistor lane (schematic), 160 judged symbols after start-up, bits decided and counted by the co-simulated logic:

| corner | errors / bits | errors, capture -150 / +150 ps | smallest eye at the T/H output (mV) | energy (pJ/bit) | rail ripple (mVpp) | peaking code | eye against the model (%) | margin against the model (%) | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 52 / 315 | 52 / 52 | 46.7 | 0.486 | 29.9 | 1 | 20.6 | 20.6 | CI |
| ss_hot | 0 / 320 | 0 / 0 | 41.3 | 0.473 | 28.9 | 2 | 13.5 | 12.9 | CI |
| ss_cold | 36 / 320 | 36 / 36 | 40.9 | 0.374 | 29.5 | 0 | 30.9 | 30.9 | CI |
| ff_hot | 0 / 320 | 0 / 0 | 42.4 | 0.676 | 29.5 | 3 | 23.3 | 23.3 | CI |
| ff_cold | 54 / 320 | 54 / 54 | 46.3 | 0.541 | 30.0 | 1 | 32.9 | 33.4 | CI |

The errors are the checker's count, and a self-synchronising PRBS7 checker counts each wrong bit about three times.

The model (fed by the corner's block runs) and the logic's bit-true copy trained from the untrimmed state:

| corner | converged (symbols) | offset residual (mV) | gain mismatch (%) | peak-distortion margin (mV) | margin at wire = 2 (mV) | run |
|---|---|---|---|---|---|---|
| tt | 45232 | 1.01 | 1.41 | 20.0 | 20.0 | CI |
| ss_hot | 39088 | 0.69 | 2.15 | 17.95 | 20.0 | CI |
| ss_cold | 24752 | 0.56 | 0.25 | 20.0 | 20.0 | CI |
| ff_hot | 37040 | 0.63 | 2.13 | 20.0 | 20.0 | CI |
| ff_cold | 26800 | 0.34 | 0.59 | 17.5 | 17.5 | CI |

The trims over the seeds alder, birch and cedar through the RTL decoder's patterns (schematic), at the ladder taps:

| corner | offset range (mV) | largest offset step (mV) | gain range (%) | largest gain step (%) | monotonic | run |
|---|---|---|---|---|---|---|
| tt | 35.6 | 1.52 | 18.2 | 0.37 | yes | CI |
| ss_hot | 35.9 | 1.51 | 17.9 | 0.42 | yes | CI |
| ss_cold | 33.9 | 1.47 | 18.4 | 0.37 | yes | CI |
| ff_hot | 38.7 | 1.61 | 17.6 | 0.43 | yes | CI |
| ff_cold | 36.1 | 1.54 | 18.2 | 0.36 | yes | CI |

| row | figure |
|---|---|
| SNDR at 3.875 GHz, worst sub-ADC, seed alder (schematic), ss_hot / ss_cold | 19.70 / 18.87 dB (CI) |
| residual ISI Σ\|h_k/h0\| at the pulse bench's code, tt, ss_hot, ss_cold, ff_hot, ff_cold (schematic, sim) | 0.050, 0.060, 0.049, 0.072, 0.075 |
| peak excursion at the T/H output, same codes (schematic, sim) | 111.3, 98.4, 114.5, 112.5, 144.6 mV |
| held value moved across the strobe at tt (schematic, sub_adc bench, unchanged since the first lane) | 10.45 mV |
| logic bench: failed checks, cases, unknown outputs after reset (CI) | 0, 11, 0 |
| lane at wire = 2, ss_hot / ss_cold: errors, smallest T/H eye (schematic) | 0 / 37 errors in 320 bits, 41.2 / 41.4 mV (CI) |
| SNDR at wire = 2, ss_hot / ss_cold (schematic) | 19.95 / 18.87 dB (CI) |

The comparator's threshold offset is the cause of most misses.
With every device mismatched its sigma is 8.8 mV at tt against the 3.5 mV budgeted, so single thresholds lie up to 25 mV from their taps, which neither the offset nor the gain trim can move (design note "rx_comparator offset sigma in the sub-ADC").
The peak-distortion margin, the SNDR and the lane's errors at tt, ss_cold and ff_cold follow from it.
The lane decided 320 bits without error at tt before the mismatch was added.


## Logic

The logic is in `rtl/` (top `rx_logic`), and `rtl/README.md` gives its ports, registers, sequencer states and clocking in tables.
After reset and the start bit, the sequencer settles, tries the four CTLE peaking codes (scoring each by how much the error of each sub-ADC's level changes from symbol to symbol while the offset trims sweep one LSB, with the main tap normalised to its own mean |x|), keeps the best, acquires each sub-ADC's offset against mid-code and its gain against the mean of the four without decisions, then adapts the FFE, the DFE and the trims by sign-sign votes until the trims and taps hold still for eight windows.
An offset estimate beyond the trim range, or a trim held at an end code while its votes still pass D, raises that sub-ADC's out-of-range flag, also after lock.
Each sub-ADC's votes are summed over 256 of its own samples, and the common part of the gain votes goes to the main tap.
A warm start loads stored codes through the register bus and starts at the PRBS check, as the lane does.
The PRBS checker synchronises itself on PRBS7 over Gray-coded PAM4, counts a dead input (seven zeros) as errors, and its clear keeps the sync.

The logic's bench (`benches/logic.tcl`) builds the RTL with Verilator, links the C++ model, and closes the RTL's loops around it: the model takes the RTL's peaking code and its 152 ladder lines, not its codes, so a slip in the trim decoder shows in the analog.
Every word that the RTL processes is replayed through the model's bit-true copy of the logic and compared word by word (z, decisions, state, taps and trims).
It runs eleven cases and the Icarus reset test, which counts every output bit that is unknown after reset.

## Model and budget

`model/` holds the C++ receiver model and `model/README.md` its commands and figures.
It reads the parameter file that the block runs write, and a missing, short or garbled file stops it with a message.
`budget/pd_margin.py` drives it for the peak-distortion margin: every ISI pattern within ten symbols is enumerated at -0.1 and +0.1 UI, each sample is moved by 4.75 σ towards closing the eye ahead of the exact quantisation through the sub-ADC's realised thresholds, and the worst equalised opening is referred to the T/H output by the main tap.
σ combines the front end's noise from `.noise` at the corner's temperature, a stated comparator noise of 1.0 mV rms and a stated random jitter of 0.5 ps rms times the pulse slope, and the 4.75 σ corresponds to an estimated error ratio of 1e-6 at each eye edge.
No error ratio is measured here.

## Run time

A lane corner costs the model's block runs and the lane itself, each a single-thread ngspice run with the KLU solver and steps of up to 3 ps (2 ps at ff_cold after Newton stalls on 3 ps, whose failed first attempt is not in the table).
The CI run of revision 8964a2d shared the machine with other simulations (a load of 9 to 12 on 8 cores), so its times below are wall times of runs slowed by that load. The previous revision's CI run, on an unloaded machine, took 476 s of block runs and 1,402 s of lane at tt (31.3 CPU minutes).

| corner | block runs (s) | lane (s) | minutes | run |
|---|---|---|---|---|
| tt | 771 | 1971 | 45.7 | CI, loaded |
| ss_hot | 777 | 1973 | 45.8 | CI, loaded |
| ss_cold | 860 | 1978 | 47.3 | CI, loaded |
| ff_hot | 737 | 2033 | 46.2 | CI, loaded |
| ff_cold | 728 | 2454 | 53.0 | CI, loaded |

The lane deck runs to 26.9 ns, because the co-simulated logic counts a word 3.875 ns after its last symbol and its checker needs a word of sync before the first judged one, and the block runs that feed the model are part of every lane corner.
On the unloaded machine that was about 30 CPU minutes a corner, against the 10 of the design review's RV-1, which stays listed as unmet (design note "Lane: run time and time step").
The whole CI run holds seven lane runs, ten model runs, four SNDR runs and the faults' model and trim runs at five corners.
It took 101.8 minutes of wall time and 479 CPU minutes on 8 cores, under the load named above, against the aim of 30 minutes.

## Plots

The plots below come from the CI run named under Results, the lane's and the model's run folders, with the generators in `doc/plots/`.

![Lane eye at tt](doc/plots/lane_eye_tt.png)

![Training at tt](doc/plots/training_tt.png)

![Margin scan at tt](doc/plots/margin_scan_tt.png)

![Channel loss](doc/plots/channel_loss.png)

## Tools

You need the machine's `signoff` command, which is the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits.
Only a run whose last line reads SIGNOFF PASS is signed off.
Until every part is built the run ends SIGNOFF OPEN, with each unmet row listed in `signoff/pending` and printed.
The build also uses ngspice 45 with its d_cosim library for Icarus, xschem, Icarus Verilog 13, Verilator, g++, tclsh with tcllib, gnuplot, GNU make and Python 3 with NumPy ($PYTHON_EXE), which `.ci/run` installs or checks.

## Commands

Run the transistor lane at the typical corner:

```
make lane
```

Run the project's tests and then the whole sign-off:

```
make test
```

`make netlist` writes the leaf netlists from the xschem schematics into `build/xschem/`, and `make model` builds `model/rx_model`.
While you work on one block, `signoff sim signoff/seaglass_rx.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each, and the project's transistor symbols |
| spice/ | rx_sub_adc and rx_lane, hand-written SPICE above the leaves |
| rtl/, tb/ | SystemVerilog logic, its Verilator bench, reset test and trim-pattern program |
| model/, budget/ | C++ receiver model and the Python peak-distortion budget |
| benches/ | ngspice decks and the Tcl bench scripts, with the lane's co-simulation wrapper |
| channel/ | channel, package, aggressor and TIA stimulus, with the fit scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | the project's own tests, their inputs in tests/cases and the planted faults in tests/faults |
