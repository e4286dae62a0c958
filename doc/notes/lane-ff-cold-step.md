# Lane: time step at ff_cold

The lane deck at ff_cold stopped on 3 ps steps and the bench ran it again in 2 ps steps, which cost about a third more time than at the other corners. The deck of revision 2179fb0 at ff_cold (`signoff sim signoff/seaglass_rx.toml lane --corner ff_cold --at wire=1`, seed alder) stopped at 3.718 ns, 274 CPU seconds into the run, with "Timestep too small; time = 3.71767e-09, timestep = 3.75e-24: cause unrecorded".

## Cause

The step fell to 3.75e-24 s without any node failing Newton, which is what ngspice prints when the truncation-error control rejects every step, not when an iteration diverges. The rail, the package and the aggressor alone at ff_cold run at 3, 5 and 10 ps steps with trtol at 1 or 7, so the aggressor's edge is not the cause. The deck's XSPICE devices are. The adc_bridge on every comparator output and the d_cosim instance make ngspice cut trtol from its default of 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), a seven times tighter truncation limit on every transistor. The bridges only read voltages and hold no analog state, so the tighter limit bought nothing in this deck.

## Fix

The deck sets `xtrtol=7` in its control block before `run`, which keeps the default trtol with the bridges present ("Override trtol to 7 for xspice 'A' devices"). The same ff_cold deck with this one change ran past the point of the stall to 5 ns on 3 ps steps, in 310 CPU seconds against 274 s for 3.72 ns with trtol at 1. The bench no longer reruns the deck in 2 ps steps, and any stop of the deck fails the bench.

## Figures against the default

The change is kept only because the lane's figures do not move. The tt lane was run at the default (trtol cut to 1 by the bridges) and with `xtrtol=7`, both with `signoff sim signoff/seaglass_rx.toml lane --corner tt --at wire=1` on the schematic, on the same codes:

| figure | trtol 1 (default) | trtol 7 |
|---|---|---|
| errors / bits | 0 / 256 | 0 / 256 |
| errors early / late | 0 / 0 | 0 / 0 |
| eye_min_mv | 43.11 | 43.12 |
| energy_pj_per_bit | 0.5843 | 0.5849 |
| ripple_mvpp | 29.65 | 29.65 |
| isi_tap_3_mv | 2.58 | 2.58 |
| isi_fit_residual_mv | 4.37 | 4.38 |
| eye_error_pct | 29.84 | 29.81 |
| margin_error_pct | 25.94 | 25.91 |

The eye moved by 0.01 mV and the energy by 0.1 %. With trtol at 7 the ff_cold lane (`signoff sim signoff/seaglass_rx.toml lane --corner ff_cold --at wire=1`) ran to its end on 3 ps steps.

## Cost

The two tt decks of the runs above were run again outside the bench under `/usr/bin/time`, side by side on the same machine, and with ngspice's `rusage all` after the analysis:

| deck | time points (rejected) | Newton iterations | CPU s |
|---|---|---|---|
| trtol 1 (default) | 8,844 (243) | 32,854 | 1,262 |
| trtol 7 | 8,393 (0) | 31,389 | 1,325 |

With trtol at 7 the deck needs 5 % fewer points and 4 % fewer iterations, and a 2.5 ns slice gave the same order (1,071 against 1,126 points, 199 against 238 CPU s). The CPU time of one iteration moved between 38 and 42 ms with the load of the machine (10 to 14 runs on 8 cores), which is more than the tolerance changes, and the first tt runs inside the bench took 24.2 CPU minutes with trtol at 7 and 18.9 at the default for the same work.

## The start of the cold decks with the RTL's codes

In the CI run of 0449b77, with the RTL's codes and the model's clocked records, both cold lanes failed before their first judged symbol. At ss_cold the deck found no operating point (gmin stepping, source stepping and ngspice's own transient operating point all failed), and at ff_cold it stalled at 8.8 ps on 3 ps steps with "cause unrecorded", with trtol at 7 or at 1. Short runs of the same decks to 0.4 ns showed that the ff_cold deck passes its start in 2 ps steps. The ss_cold deck found an operating point from `optran 0 0 0 2p 3n 0`, a 3 ns transient in 2 ps steps, but the whole lane then saw no signal (eyes of -5 to -7 mV, 0 bits counted, the ripple at 34.4 mVpp), because that operating point has the buffer's outputs at 0.47 V with its followers off, against 0.268 V in the ss_cold deck at wire = 2, which found its operating point by source stepping. With `.options rshunt=1e12` the ss_cold deck at wire = 1 finds the same operating point by source stepping (buffer outputs at 0.2677 V, 4.08 mA into the IP), so the bench runs a deck that finds no operating point again with that shunt, about 1 pA a node, and a deck that stalled on 3 ps in 2 ps steps, and fails on any other stop. The shunt is taken only where the deck has no operating point without it, so no run compares it with the default. The stall of the ff_cold deck at 8.8 ps came from its comparators' output latches and is described below.

## Output latches at mid-rail at the start

Each comparator ends in a cross-coupled latch that holds its last decision while the comparator is in reset, so its state at the operating point is free. In the ff_cold deck with the RTL's codes, source stepping left four of these latches (comparators 4, 9, 13 and 15 of sub-ADC 1) balanced at mid-rail, with both outputs between 0.356 and 0.369 V and `code1_15` at 0.3675 V, which is the threshold of the capture bridges. The four latches begin to regenerate in the first picoseconds (`code1_15` rose from 0.367 V at 5.1 ps to 0.390 V at 8.1 ps), and Newton then failed at 8.12 ps on every step down to the smallest that ngspice allows (1e-11 of the 3 ps maximum). The run ended with "Timestep too small; time = 8.12e-12, timestep = 3.75e-24: cause unrecorded". The aggressor's word clock was rising at the same time, but its gate had only reached 0.24 V at 8.1 ps, and no sampling phase or stream edge falls before 79 ps. A `.nodeset` of the sixty outputs at 0 V gave the same operating point, because source stepping found it again.

The deck now holds every comparator output (`code0_1` to `code3_15`) at 0 V by `.ic` through the operating point, and ngspice releases them at t = 0. A latch with its output low is in a stable state, so none regenerates at the start, and the first evaluation of each sub-ADC, after its phase falls between 386 and 762 ps at ff_cold, overwrites it long before the first judged symbol. With the `.ic` lines, the 50 ps copy of the ff_cold deck passed its start on 3 ps steps, and a 1.2 ns copy ran through the first decisions of all four sub-ADCs, with no step shorter than 0.24 ps after the first 10 ps. The copies are the deck that `signoff sim signoff/seaglass_rx.toml lane --corner ff_cold --at wire=1` wrote at fdf7b0e, with the `.tran` stop cut and run by `ngspice -b`, and the node voltages were read from a `write` after `run`.

The tt lane gave the same figures with the `.ic` lines as in the CI run of 0449b77 without them, on the same codes. The tt lane was not run again at fdf7b0e. Both runs are `signoff sim signoff/seaglass_rx.toml lane --corner tt --at wire=1` on the schematic with seed alder:

| figure | without `.ic` (0449b77) | with `.ic` (18ea6e0) |
|---|---|---|
| errors / bits | 0 / 256 | 0 / 256 |
| errors early / late | 0 / 0 | 0 / 0 |
| eye_min_mv | 45.68 | 45.68 |
| energy_pj_per_bit | 0.5845 | 0.5845 |
| ripple_mvpp | 29.71 | 29.71 |
| isi_tap_3_mv | 2.13 | 2.13 |
| eye_error_pct | 19.22 | 19.22 |
| margin_error_pct | 16.43 | 16.43 |

The bench took 30.41 CPU minutes at tt with the `.ic` lines.

## What is left at ff_cold

The whole ff_cold deck with the `.ic` lines passes its start on 3 ps steps but still stops later, so the bench still runs it again in 2 ps steps and the deck is over its budget at ff_cold. In `signoff sim signoff/seaglass_rx.toml lane --corner ff_cold --at wire=1` at 18ea6e0, the 3 ps deck stopped with "Timestep too small" about 18 minutes into the run, and its 2 ps rerun was stopped before its end, so that run gave no figures. The deck of that run with 3 ps steps and every comparator output saved, run alone with `ngspice -b`, stopped at 16.834 ns, in the judged window, with "Timestep too small; time = 1.68337e-08, timestep = 3.75e-24: cause unrecorded" after 7,030 accepted and 14 rejected points and 2,447 s of transient analysis. It stopped on the rising strobe of sub-ADC 3 (`ckc3` at 0.49 to 0.54 V over the last two points), while its hold nodes moved by some 45 mV in 2.4 ps, so one of its comparators is likely deciding within a step, as the StrongARM did at the first decision before the amplifier was added. That run saved only the outputs, holds and strobes, so which comparator stalls was not found, and no change was tried against this second stop. The run before the change (fdf7b0e, the same command) stopped at the start on 3 ps steps (at 8.12 ps in the 50 ps copy of its deck) and reran in 2 ps steps, with 0 errors in 256 bits, an eye of 53.21 mV, 0.6312 pJ/bit and 29.93 mVpp in 38.81 CPU minutes. The 2 ps rerun stays in the bench for this stop.

Since a stop at 16.8 ns costs most of a run before the rerun starts, the bench now runs the ff_cold deck in 2 ps steps from the start, with the `.ic` lines, and keeps the rerun in 2 ps for a 3 ps deck that stops at any other corner. That is one deck at ff_cold in place of two, but still in 2 ps steps, so it costs about what the rerun did (38.81 CPU minutes for the bench at fdf7b0e) against the 32 allowed. The three attempts against the ff_cold time step are the trtol at 7 (design note "Lane: time step at ff_cold", section "Fix"), the cleared output latches above, and the phases started high (design note "Lane: run time and time step", attempt 3).
