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

In the CI run of 0449b77, with the RTL's codes and the model's clocked records, both cold lanes failed before their first judged symbol. At ss_cold the deck found no operating point (gmin stepping, source stepping and ngspice's own transient operating point all failed), and at ff_cold it stalled at 8.8 ps on 3 ps steps with "cause unrecorded", with trtol at 7 or at 1. Short runs of the same decks to 0.4 ns showed that the ff_cold deck passes its start in 2 ps steps. The ss_cold deck found an operating point from `optran 0 0 0 2p 3n 0`, a 3 ns transient in 2 ps steps, but the whole lane then saw no signal (eyes of -5 to -7 mV, 0 bits counted, the ripple at 34.4 mVpp), because that operating point has the buffer's outputs at 0.47 V with its followers off, against 0.268 V in the ss_cold deck at wire = 2, which found its operating point by source stepping. With `.options rshunt=1e12` the ss_cold deck at wire = 1 finds the same operating point by source stepping (buffer outputs at 0.2677 V, 4.08 mA into the IP), so the bench runs a deck that finds no operating point again with that shunt, about 1 pA a node, and a deck that stalled on 3 ps in 2 ps steps, and fails on any other stop. The shunt is taken only where the deck has no operating point without it, so no run compares it with the default. The ff_cold lane is still rerun in 2 ps steps with these codes, which the budget of the deck does not allow for, and `lane_run_time` in the pending list says so.
