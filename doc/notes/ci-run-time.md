# CI: the run outgrew its time limit

A `.ci/run` of the lane with the comparator's amplifier took 106 minutes on 8 cores here, and the same commit did not finish within the 2 hours allowed to the project's CI elsewhere: it had printed its specification rows and was stopped in the planted faults. Two things made it long. The model's block runs (pulse responses, ladders, comparator and hold-node searches, noise and transfer, about 11 CPU minutes a corner) were made again by every bench that needs them, so a corner and wire factor that the lane, model and sndr benches all read paid for them three times: 21 sets of block runs for 10 distinct corners and wire factors. The planted fault in the ladder's offset switches was judged by the convergence row, which reran the model bench at all five corners two at a time, 32 minutes of wall time on its own.

## Fix

The block runs are made once for each corner, wire factor and seed and kept in a store under build/ under a SHA-256 key of all that they read: the corner's header and settings, the subcircuits of the eight block cells, the seed, and every bench, channel, SPICE and RTL source. The first bench to reach a key makes the runs under a lock file, and any other bench of the same run waits for it and copies the parameter file, printing where it came from. A lock whose process has ended is taken over, and a failed block run removes its lock and fails its bench. The model bench at tt read this way gave the same pd_margin_mv (26.81 mV, and 29.86 mV at wire = 2) as the CI run before the change.

Inside the block runs, the decks that do not depend on each other run side by side as single-thread ngspice runs: the four peaking codes of the pulse responses, the four sub-ADCs' comparator strobes at each bisection step, and the noise with the DC transfer. At tt, with some twelve other runs on the 8 cores, the block runs took 273 s in place of about 700 s, and the model bench printed the same four figures as before (offset 1.048 mV, gain mismatch 2.444 %, convergence in 28,848 symbols, margin 26.81 mV). The pulse records of codes 1 to 3 differ from those of the single deck by at most 0.26 µV, because each code now starts from its own operating point rather than following the last run, and code 0 is the same to the last digit.

The planted ladder fault stays on the convergence row, because the specification asks that one of the circuit faults move a row of the model. It still reruns the model bench at five corners two at a time, now with the faster block runs. The offset trim range would also catch it (-43.05 mV against at least 30 mV at tt, `signoff sim signoff/seaglass_rx.toml trim --corner tt` on a patched copy), but that row is measured on the transistors.

The pulse bench, which ran its own pulse responses without mismatch at every corner, now reads the pulse records of the shared block runs, so its residual ISI and peak are those of the seed's mismatch that the model and the lane see (0.0703 and 119.89 mV at tt, against 0.0670 and 121.68 mV before).

The project tests run side by side, one file a core, and print each file's output whole in name order.

`make test` runs signoff with half again as many jobs as cores (12 on 8). With as many jobs as cores, the benches that wait for shared block runs hold their slots while they wait, and the two lanes at wire = 2, which come late in signoff's order of rows, started only after 31 minutes.

## Result

The CI run of 21e0a69 on 8 cores took 85.8 minutes (5,148 s: 167 s of installs, builds and tests, 4,097 s of specification rows and 884 s of faults), against 106.4 minutes before, and printed the same figures at tt, ss_cold and ff_hot. Where the pulse records' last digits moved the training, figures moved: the ff_cold lane (9 counted errors in place of 12, eye 38.33 mV in place of 38.74), the model's offset and gain mismatch at ss_hot and ff_cold and its margin at ff_cold (36.58 mV in place of 37.37), and its margin at ss_hot with wire = 2 (1.81 mV in place of 18.07, one sub-ADC's eye a code step lower). The pulse rows moved too, because they now carry the seed's mismatch. The ff_cold lane sets the length of the specification rows, because its deck stalls on 3 ps steps and reruns in 2 ps steps (3,477 s of wall time against about 2,600 s at the other corners), and it ends 68 minutes into them. The aim of 30 minutes is not met.

## The store taken out

The project's rules allow no bench to read what another bench wrote, so that store, its keys, locks and waits, and their tests were taken out again. Each of the lane, model and sndr benches makes its own block runs from the netlists that signoff gives it, in its own run folder, and `make test` runs signoff at one job a core, since no bench waits for another. Without the store the same work cost about 106 minutes of wall time, so the block runs and the lane deck were cut instead (design notes "Model: blind to the clocked front end" and "Lane: deck length and cost").

## Without the store

The CI run of 0449b77, the first without the store, took 74.4 minutes (4,461 s), with both cold lanes failing at their start. With the decks of the cold lanes run again, the CI run of fdf7b0e took 90.8 minutes (5,448 s).

Two changes then cut the run. The comparator search starts from a 16 mV bracket and its strobe runs end at 240 ps (design note "Model block runs: search cost"). The ff_cold deck runs in 2 ps steps from its start in place of a failed 3 ps run and a rerun (design note "Lane: time step at ff_cold"). The clocked stand-in that replaced the reset-state one in the same revision costs 24 to 44 CPU s a deck in its study runs, against 27 to 36 s for the old one (design note "Model: blind to the clocked front end"). The CI run of 6baf43e on 8 cores took 75.3 minutes (4,518 s: 123 s of installs, builds and tests, 3,468 s of specification rows and 927 s of faults). Its benches of the specification rows took 400 CPU minutes, 210 of them in the seven lanes, 93 in the ten model runs and 68 in the four sndr runs, so the rows alone could end near 50 minutes with perfect packing on 8 cores. In that run each fault ran its benches two at a time, and the ladder fault's five model runs, about 5 minutes of wall time each, took 15.5 minutes in three waves. The limit of 70 minutes is still missed, and the time stays in the pending list. The cuts left are the lane deck itself (devices, time points and iterations, design note "Lane: run time and time step") and the model bench's block runs.
