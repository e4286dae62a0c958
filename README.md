# Seaglass-rx

Seaglass-rx is the line-side receiver of a short-reach PAM4 optical module's DSP chip, on the ASAP7 kit at 0.70 V ±5 % from 0 to 85 °C.
It takes 8 GBd PAM4 (16 Gb/s) from the module's TIA through the module trace and the DSP package.
A termination with ESD, a CTLE and a CML buffer equalise the channel, four NMOS track-and-holds sample it at 2 GS/s each, and four 4-bit flash sub-ADCs of 15 StrongARM comparators quantise the held values against a resistor reference ladder with offset and gain trims.
The logic decodes each trim code into the ladder's segmented lines, so the ladder holds current sources and switches and no decoder.
The logic that captures the codes, equalises them, corrects each sub-ADC in the background and decodes the trims is not built yet, so the lane bench ties the trim lines for the nominal codes and decides each symbol from the comparator outputs itself.

```
 TIA ─ channel ─ pads ─ rx_term ─ rx_ctle ─ rx_cml_buffer ─┬─ rx_track_hold 0 ─ 15 x rx_comparator ─┐
 (bench)  (bench)  (150 fF)                                ├─ rx_track_hold 1 ─ 15 x rx_comparator ─┤ thermometer
                                                           ├─ rx_track_hold 2 ─ 15 x rx_comparator ─┤ codes, 4 x 15
                                                           └─ rx_track_hold 3 ─ 15 x rx_comparator ─┘
 ph0..ph3 (bench, 2 GHz) ─ 4 x rx_clock_buffer             4 x rx_ref_ladder (trims) ──── refs
 iref (bench) ─ rx_bias
 0.70 V ─ package R-L ─ on-die rail ─ IP and DSP aggressor (bench)
```

## Results

Every figure below comes from the schematic (leaf netlists from xschem, no layout), in the run `signoff sim signoff/seaglass_rx.toml lane --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at wire=1` on 2026-12-20.
The lane bench first runs the front end's pulse response at the corner to choose the CTLE peaking code and the sampling phase, then runs the whole transistor lane over 1.5 ns of start-up and 160 symbols of Gray-coded PRBS7 through the channel and the rail ripple, and decides each symbol from the latched thermometer code.
The errors are counted over the bits actually decided, so a zero here is 320 bits without error, not an error ratio.

| corner | errors / bits | errors, capture -150 ps / +150 ps | smallest eye at the T/H output (mV) | energy (pJ/bit) | rail ripple (mVpp) | peaking code |
|---|---|---|---|---|---|---|
| tt | 0 / 320 | 0 / 0 | 43.2 | 0.493 | 29.8 | 2 |
| ss_hot | 0 / 320 | 85 / 0 | 38.6 | 0.479 | 29.3 | 3 |
| ss_cold | 0 / 320 | 0 / 0 | 45.5 | 0.380 | 29.9 | 1 |
| ff_hot | 36 / 320 | 36 / 36 | 22.6 | 0.684 | 30.2 | 3 |
| ff_cold | 0 / 320 | 0 / 0 | 48.3 | 0.549 | 30.8 | 3 |

The specification's limits are zero errors at every corner, an eye of 40 mV at the slow corners and 0.9 pJ/bit at typical (0.6 pJ/bit stretch).
At ff_hot the highest peaking code still leaves residual ISI of 0.25 of the cursor, and at ss_hot the comparators' decision lands 118 ps after the sampling edge, later than a capture moved 150 ps early.
Both are listed in `signoff/pending` with the other open rows.

In that run, with the five corners side by side on 8 cores, a corner cost 19.3 CPU minutes at tt (206 s of pulse runs and 954 s of lane), 19.7 at ss_hot, 20.2 at ss_cold and 19.8 at ff_hot.
Each figure is the time of the bench's single-thread ngspice runs, with the KLU solver and steps of up to 3 ps.
At ff_cold ngspice stalls on 3 ps steps within the first nanosecond, so the bench runs the lane again with 2 ps steps, and the corner cost 23.6 CPU minutes.
The target is about 6 CPU minutes a corner, and it is not met after three recorded attempts.
Run at tt with two to four other ngspice runs on the machine, moving the trim decoders into the logic took a corner from 26.6 to 23.0 CPU minutes, and a shorter start-up and pulse record took it to 20.9, with the same errors, eye, energy and ripple.
Longer time steps saved nothing.
Most of the time goes to evaluating some 2,550 BSIM-CMG devices at every step, about 10 us each, so the lane alone cannot cost less than about 14 CPU minutes with these devices.
The design note "Lane: run time and time step" gives the attempts and what is left.

A whole `.ci/run` on a clean clone with an empty HOME took 26 minutes of wall time on the 8 cores on 2026-12-20 (115 tests passed, then SIGNOFF OPEN), with its seven lane runs costing 20.4 CPU minutes at tt and up to 25.1 at ff_cold.

The eye below is the tt corner of that run, drawn from the lane's own waveform by `doc/plots/lane_eye.tcl`.

![Lane eye at tt](doc/plots/lane_eye_tt.png)

![Channel loss](doc/plots/channel_loss.png)

## Tools

You need the machine's `signoff` command, which is the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits.
Only a run whose last line reads SIGNOFF PASS is signed off.
Until every part is built the run ends SIGNOFF OPEN, with each unmet row listed in `signoff/pending` and printed.
The build also uses ngspice 45, xschem, tclsh with tcllib, gnuplot and GNU make, which `.ci/run` installs where they are missing.

## Commands

Run the transistor lane at the typical corner:

```
make lane
```

Run the project's tests and then the whole sign-off:

```
make test
```

`make netlist` writes the leaf netlists from the xschem schematics into `build/xschem/`.
While you work on one block, `signoff sim signoff/seaglass_rx.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each, and the project's transistor symbols |
| spice/ | rx_sub_adc and rx_lane, hand-written SPICE above the leaves |
| benches/ | ngspice decks and the Tcl bench scripts |
| channel/ | channel, package, aggressor and TIA stimulus, with the fit scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | the project's own tests, with their inputs in tests/cases |
