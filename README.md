# Seaglass-rx

Seaglass-rx is the line-side receiver of a short-reach PAM4 optical module's DSP chip, on the ASAP7 kit at 0.70 V ±5 % from 0 to 85 °C.
It takes 8 GBd PAM4 (16 Gb/s) from the module's TIA through the module trace and the DSP package.
A termination with ESD, a CTLE and a CML buffer equalise the channel, four NMOS track-and-holds sample it at 2 GS/s each, and four 4-bit flash sub-ADCs of 15 StrongARM comparators quantise the held values against a resistor reference ladder with offset and gain trims.
The logic that captures the codes, equalises them and corrects each sub-ADC in the background is not built yet, so the lane bench decides each symbol from the comparator outputs itself.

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

RESULTS_TABLE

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
