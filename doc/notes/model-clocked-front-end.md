# Model: blind to the clocked front end

The model's pulse records came from a deck in which two T/Hs track without switching, on an ideal supply, with one pulse half the largest step. Its eye was 21 to 84 % wider than the lane's, because the held values of the lane also carry the charge that a reconnecting T/H leaves on the buffer, the slew of full-swing steps, the rail's ripple under the aggressor and a sampling instant set by the switch's opening rather than by ck at mid-supply.

## Cost of a clocked deck

A clocked deck was built from the lane's own netlist without its logic: the TIA source, the channel and pads, the die rail behind the package with the aggressor, and the four slices on their own clock buffers and phases, driven by 36 symbols (4.7 ns) that hold full-swing steps of both polarities, isolated outer and inner pulses and settled runs. Each was run alone at tt with seed alder at peaking code 2, timed with `/usr/bin/time`.

| load | devices | CPU time |
|---|---|---|
| the lane's sub-ADCs (T/H, ladder, 15 rx_comparator) | 3,569 | 251 s |
| reset-state comparator stand-ins | 541 | 27.3 s |

With the real load a deck costs about 4.2 CPU minutes at one peaking code, so four codes would take 17 minutes against the 3 minutes that all the records of a corner may take. The records are therefore made on the stand-in below.

## Comparator stand-in

In the clocked decks each T/H is loaded by one rx_comparator of the schematic netlist with every element (transistors, capacitors and resistors) at m=15, its reference inputs on vcm and its clock on the slice's ckc (`pulse::clocked_standin_text`). It takes what the fifteen comparators do to the hold node in every phase: their input load in reset and in evaluation, the evaluation that runs about 30 ps into the next tracking phase, their kick, their load on ckc and their current from the die rail. What it leaves out is the spread of the fifteen references, so every comparator of the stand-in decides on the sign of the held value, and the four reference ladders, which carried most of the cost of the candidates below. The static pulse decks keep the reset-state stand-in described under the attempts below, since their T/Hs never hold. On it the static pulse deck gives a cursor of 111.5 mV and a summed ISI of 7.59 mV at tt and code 2 in 7.5 CPU seconds, against 112.0 and 7.88 mV in 56 seconds on the two real sub-ADCs.

The study `doc/studies/comparator_standin.tcl` runs the clocked deck with the real sub-ADCs and with the stand-in, one after the other, and compares the held values that each slice has 2 ps ahead of its own strobe, after the first four samples. It fails when a held value or one of the three eyes differs by more than 5 % from the real load's. Each row below is one run of `tclsh doc/studies/comparator_standin.tcl CODE CURSOR_TIME` with the environment of the model bench at that corner (seed alder, schematic). The cursor time is the one the block runs use at that code, the pulse record's sampling time less the static deck's gate delay. At ff_cold the real load has no operating point, so both decks were run with the `shunt` argument, which puts a 1 Tohm shunt on every node as the lane bench does. The stand-in alone gives the same held values with and without the shunt.

| corner, code, cursor | worst held-value difference | eyes, real load (mV) | eyes, stand-in (mV) | eye difference | CPU s, real / stand-in |
|---|---|---|---|---|---|
| tt, 2, 288.35 ps | 1.39 mV, 1.36 % | 51.76, 74.15, 49.62 | 51.69, 74.15, 49.21 | −0.14, 0.00, −0.82 % | 327.2 / 33.3 |
| tt, 3, 291.35 ps | 1.62 mV, 1.30 % | 36.59, 78.49, 39.40 | 36.99, 78.52, 39.05 | +1.09, +0.03, −0.87 % | 262.3 / 32.4 |
| ss_cold, 1, 284.04 ps | 1.90 mV, 2.06 % | 45.31, 70.00, 46.18 | 44.89, 70.07, 46.59 | −0.91, +0.10, +0.88 % | 365.3 / 24.5 |
| ss_cold, 3, 246.04 ps | 1.66 mV, 9.74 % | −5.75, 42.67, −4.38 | −4.62, 42.63, −3.02 | −19.70, −0.08, −30.98 % | 358.5 / 41.0 |
| ff_cold, 2, 289.77 ps, shunt | 1.60 mV, 1.44 % | 56.61, 86.66, 60.04 | 55.36, 86.98, 58.77 | −2.21, +0.38, −2.12 % | 449.6 / 43.9 |

The eyes are listed bottom, middle and top. The study misses at ss_cold and code 3, the code with the most peaking. There the real load's outer eyes are closed (−5.75 and −4.38 mV), and the held value of one symbol 2 is 3.94 mV, so its difference of 0.38 mV is 9.74 % of it. The differences are at most 1.66 mV on a held value and 1.36 mV on an eye, as at the other rows, but the study judges them in parts of the real load's figures and stays failed there. The model does not choose code 3 at ss_cold, whose widest outer eye is at code 1, but the block runs still make a record at every code. The seed's mismatch reaches the stand-in at comparator 8's path, with the spread of one device fifteen times the size. The CPU times come from the study's own count of its ngspice children, on a machine shared with other jobs, where the reset-state stand-in took 35.6 CPU s at tt against 27.3 s on a quiet one. The deck with the stand-in has 361 transistor lines, against 537 with the reset-state stand-in and 3,565 with the real load (counted in the written decks).

With this stand-in the block runs at tt (`/usr/bin/time signoff sim signoff/seaglass_rx.toml model --corner tt --at wire=1`, schematic) fitted a shift of −25 ps, a gain of 0.9825, memory terms of 0.0238 and 0.0029, a slew term of −1.68 mV and an offset of −5.02 mV at code 2. The bench's figures are compared below with those of the same bench on the commit before this change, which were not rerun here. The model's sampling time moved from 720.0 to 724.0 ps.

| figure | reset-state stand-in | stand-in above |
|---|---|---|
| converge_symbols | 26800 | 28848 |
| offset_residual_mv | 2.519 | 0.826 |
| gain_mismatch_pct | 3.448 | 3.451 |
| trim_wander_codes | 1.017 | 0.999 |
| pd_margin_mv | 15.93 | 5.91 |
| pd_margin_close_q | 7.72 | 5.37 |
| isi_sum | 0.0666 | 0.0655 |
| peak_mv | 118.3 | 116.8 |
| cpu_minutes | 9.55 | 11.12 |

The smallest margin is now sub-ADC 0 and 1 at +0.10 UI with the codes of seed cherry (5.91 mV), while at −0.10 UI every margin lies between 23.2 and 38.6 mV, which points to the later sampling time. The pd_margin row (at least 20 mV) was missed before and is still missed. The bench ran its decks four at a time on a machine shared with other jobs (190 % CPU over 5 min 52 s), so its CPU minutes include that load. The clocked decks took 41 s of wall time together.

### Attempts that failed

The earlier reset-state stand-in keeps each comparator's input devices (both input pairs' devices on inp and inn, 32 fins by 8 and 12 fingers) with their channels joined on the reset node, the neutralising 8 fF capacitors, the input wiring and the reset node's diode pair. It holds the values within 5 % but closes the eyes at ss_cold, because the first held value after a full-swing step is 3 to 4 mV smaller than with the real load. At the cursor times above, with decks built by `pulse::clocked_deck` and each run alone under `/usr/bin/time ngspice -b`, it gave these figures.

| corner, code | worst held-value difference | eyes, stand-in (mV) | eye difference | CPU s |
|---|---|---|---|---|
| tt, 2 | 2.66 mV, 2.74 % | 52.60, 74.37, 50.60 | +1.61, +0.31, +1.97 % | 35.6 |
| ss_cold, 1 | 3.84 mV, 4.07 % | 42.15, 69.83, 43.41 | −6.97, −0.24, −5.99 % | 45.4 |

The following candidates were built by a script outside the project that replaced the stand-in text of the same deck, and were run and compared in the same way at tt, code 2, all on the schematic netlist. A clocked deck may take about 60 CPU s at tt, so that the four codes of a corner stay near 4 CPU minutes. The first candidate did not run through, and the other two held the 5 % but cost too much.

| candidate | result | CPU s |
|---|---|---|
| the comparator's first stage (NM1 to NM25 and their capacitors and resistors, no second stage or latch) in three groups at m=5 on taps 3, 8 and 13 of each slice's rx_ref_ladder | stopped with "Timestep too small" at 956 ps (tt) and 717 ps (ss_cold) | 30.4 before it stopped |
| the whole comparator in the same three groups on the ladders | 0.12 mV worst, eyes within 0.20 % | 147.2 |
| the whole comparator at m=15 on tap 8 of the ladders | 0.12 mV worst, eyes within 0.28 % | 102.3 |

The two runs with ladders show that the spread of the references hardly moves the held values, and that the ladders' 4 × 157 transistors cost about 60 CPU s. Tying the references to vcm instead gave the stand-in above. Why the first stage alone stalls was not looked into.

## Records

The figures of this section and the next were made with the reset-state stand-in in the clocked decks, before the stand-in above replaced it.

The block runs now make the static pulse records at the four codes on the stand-ins and one clocked deck on the stand-ins at each code, sampled where the static record of that code has its widest eye. Rerun one at a time from the lane bench's run folder at tt, the eight decks took 141.3 CPU seconds (`/usr/bin/time`): 27.2 for the static decks and 114.2 for the clocked ones, against about 5.3 CPU minutes for the four static decks on the real sub-ADCs before. At each code the held values, taken back through the front end's transfer, are fitted by least squares to the static record's sum at a sampling shift searched on a 1 ps grid, with a gain, the held values 3 and 4 UI back, a term in the step into the symbol (d |d|) and an offset. The clock delay that the lane uses to place its phases is the gate delay of the static deck plus the mean fitted shift.

The shift that each code's fit finds differs from code to code, because the fit trades it against the pulse's shape. The lane's phases are therefore placed with the mean shift, and each code's record keeps the rest, which the model adds to its own sampling time.

At tt and code 2, against the static record on the real sub-ADCs, the fit on the stand-in deck gave a shift of −23 ps, a gain of 0.984, 0.0240 of the held value 3 UI back and 0.0031 of the one 4 UI back, a slew term of −2.46 mV and an offset of −5.03 mV, with 2.06 mV rms left over 31 samples. The same fit on the real load gave −23 ps, 0.974, 0.0231, 0.0020, −1.69 mV and −4.91 mV. Against the stand-ins' static record the residual minimum over the shift is shallow (2.06 mV at −25 ps, 2.58 mV at 0), and the residuals follow the symbols two and three back after full-swing steps, which one step term cannot take.

Against the held values of the deck with the real load on the same 36 symbols (tt, code 2), the static record alone at the model's sampling time gives 7.68 mV rms and a smallest eye of 56.56 mV against 48.94 mV (15.6 % wide). With the terms fitted on the stand-in deck it gives 2.43 mV rms and 54.68 mV (11.7 % wide). The die rail at the sampling instants spans 26.3 mV, and the fit's residuals do not follow it (correlation −0.105 over 31 samples), so the rail's effect enters the records only through the fitted gain and offset, and a term of its own could not be fitted from 36 symbols.

The block runs of the lane bench at tt (`signoff sim signoff/seaglass_rx.toml lane --corner tt --at wire=1`, with the terms fitted without the transfer) gave these terms.

| code | shift | gain | memory3 | memory4 | slew | offset | residual rms |
|---|---|---|---|---|---|---|---|
| 0 | −8 ps | 0.9711 | 0.0222 | 0.0009 | −0.15 mV | −4.92 mV | 1.21 mV |
| 1 | −13 ps | 0.9778 | 0.0227 | 0.0017 | −1.05 mV | −5.01 mV | 1.73 mV |
| 2 | −25 ps | 0.9843 | 0.0239 | 0.0034 | −2.41 mV | −5.02 mV | 1.96 mV |
| 3 | −24 ps | 0.9843 | 0.0278 | 0.0051 | −4.65 mV | −5.11 mV | 2.70 mV |

## Lane at tt

With those records (terms fitted without the transfer, one clock delay of 12.15 ps for every code) the lane bench at tt gave 0 errors in 320 bits, an eye of 42.51 mV and a ripple of 29.68 mVpp, with eye_error_pct = 19.91 and margin_error_pct = 15.76, against 29.43 and 35.12 in the last CI run. The model's eye was 50.97 mV and its margin 51.80 mV, against 42.51 and 44.75 mV in the lane. The whole bench took 2,554.5 CPU seconds (`/usr/bin/time`, block runs, training and the lane deck).

The same lane's held values compared with other parameter files (`rx_model compare` with the lane's codes) show what each part does. Without the clocked terms the model gives an eye of 51.74 mV and a margin of 65.56 mV (21.7 % and 46.5 % wide), so the terms chiefly correct the margin, through the tap at 3 UI that no equaliser tap reaches. With each code's shift less the mean, as the records now hold it, the model gives 50.49 and 51.13 mV (18.8 % and 14.3 % wide).

With the records as they now stand (terms fitted through the transfer, each code's shift less the mean, clock delay 10.90 ps) the lane bench at tt trained a sampling phase of 309.1 ps after the symbol's start instead of 285.9, and gave 0 errors in 320 bits, eyes of 50.9, 62.2 and 45.7 mV (eye_min_mv = 45.67) and a ripple of 29.72 mVpp, with eye_error_pct = 19.24 and margin_error_pct = 17.8. The model's eye was 54.46 mV and its margin 51.54 mV, against 45.67 and 43.75 mV in the lane. The whole bench took 2,630.3 CPU seconds.

In both runs the lane's smallest eye is the top one. In the second run its lowest symbol 3 (89.9 mV) is the second 3 after a full-swing step from two 0s, so the follower's slew reaches one UI past the step, and its highest symbol 2 (44.2 mV) has a 3 three symbols back, which the memory term at 3 UI takes. In the first run the lowest symbol 3 (94.1 mV) had the same history and was sampled 136 ps after an aggressor edge, where the rail dips. The single step term takes only the step into the sampled symbol, so the slew that runs on into the next UI, and the rail's dip at the sampling instant, are what still differ. A second step term, on the step into the symbol before, is the next term to fit.
