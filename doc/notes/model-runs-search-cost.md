# Model block runs: search cost

The comparator thresholds and the hold-node thresholds of the block runs are still found by bisection on the same decks, with fewer steps and shorter strobe runs. The comparator search starts with a bracket of ±16 mV around each tap, seven steps to 0.25 mV. A sub-ADC with a threshold that kept to one side of that bracket is searched again over ±64 mV in nine steps, and a threshold still at the edge after that stops the bench, as does a hold-node threshold at the edge of its ±20 mV bracket. The strobe runs end at 240 ps in place of 300 ps. An output read between a quarter and three quarters of vdd at 230 ps stops the bench as undecided, where before it counted as low.

## Measurements behind the choice

The latest decision was read from the latch differential (sp − sn) of every comparator. At ss_hot every comparator of sub-ADC 0 at 0.125 mV from its threshold had decided (|sp − sn| above 0.5 V) by 168 ps. A full threshold search at ss_cold (ss models at 0 °C) was run with the outputs also read at 170, 180, 190 and 200 ps, and of its 420 decisions one was not yet made at 170 ps and none at 180 ps. A decision slows by about 8 ps for each decade less overdrive, so the read at 230 ps leaves about six decades. With the transient's maximum step at 2 ps, a strobe run has one time point every 2 ps, so its cost follows its length.

The alternatives below were run on the ss_hot run folder from a driver outside the project that calls the block-run procedures, on the schematic, and were not taken:

| alternative | result |
|---|---|
| secant on the latch differential at the latest instant where both trials are below 50 mV, pairs at ±4 mV around the threshold | crossing off by up to 1.8 mV (sub-ADC 0) |
| the same with pairs at ±1 mV | off by up to 0.7 mV |
| the same with pairs at ±0.125 mV | off by at most 0.11 mV, within the bisection's own 0.25 mV |
| strobe decks starting from nodesets of one operating point per search | searches about 60 CPU s cheaper, but 5 thresholds moved by 0.25 mV at ss_hot and 1 at ff_cold, and pd_margin_close_q at ss_hot from 5.41 to 5.57 |
| maximum transient step of 4 ps | 76 in place of 134 time points, but six thresholds moved by 0.25 mV and one hold-node threshold by 0.33 mV |
| phase falling at 2 ps in place of 20 ps, strobe runs of 222 ps | 126 in place of 134 time points, and one threshold moved by 0.25 mV |

The estimate from the latch differential is only as good as the pair is close, because its zero crossing at an early instant still differs from the decided threshold, so an interpolating search would not save steps over the bisection.

Source stepping takes 432 of the 875 Newton iterations of a comparator deck at ss_hot, and a deck given nodesets from another deck's operating point needed 4, with its latch differentials within 0.75 µV of the stepped run. The nodesets were in commit d1c5083 and are left out because they moved figures. With the old bracket and 300 ps strobes the nodesets alone moved the same five thresholds at ss_hot, and with the new bracket and 240 ps strobes and no nodesets none moved. The operating point reached from the nodesets lies within the solver's tolerance of the stepped one, and that is enough to flip a comparator whose threshold lies a small fraction of a step from a bracket edge.

## Cost

The stage CPU times come from a wrapper, outside the project, that ran every ngspice process under `/usr/bin/time`, and the bench totals from `/usr/bin/time -v signoff sim signoff/seaglass_rx.toml model --corner CORNER --at wire=1`. Other runs shared the 8 cores throughout, with a load average of 4 to 7, and the same decks took up to twice the CPU time they take on an idle machine, so only runs close in time are compared. All figures are from the schematic. CPU seconds at tt, the unchanged bench (fdf7b0e) started at 21:46 UTC and this one at 22:08:

| stage | before | after |
|---|---|---|
| pulse decks | 46.0 | 50.5 |
| clocked decks | 154.1 | 155.4 |
| ladders | 9.1 | 14.1 |
| comparator steps | 222.2 (36 decks) | 149.6 (28 decks) |
| hold-node steps | 136.7 (7 decks) | 103.8 (7 decks) |
| noise and transfer | 63.4 | 48.9 |
| all simulations | 631.7 | 522.3 |
| model bench | 732.6 (12.21 min) | 632.9 (10.55 min) |

The searches took 358.9 s before and 253.4 s after at tt, 29 % less. The same comparison at the other corners checked, each pair run within the hour:

| corner, runs started (UTC) | searches before | searches after | all simulations before | all simulations after | model bench before | model bench after |
|---|---|---|---|---|---|---|
| tt, 21:46 and 22:08 | 358.9 | 253.4 | 631.7 | 522.3 | 732.6 (12.21 min) | 632.9 (10.55 min) |
| ss_hot, 21:19 and 22:21 | 329.8 | 287.9 | 625.6 | 573.8 | 735.6 (12.26 min) | 692.7 (11.55 min) |
| ff_cold, 21:38 and 22:14 | 321.9 | 265.5 | 620.1 | 562.6 | 735.1 (12.25 min) | 675.7 (11.26 min) |

At ss_hot one comparator deck of the first step failed source stepping and was rerun with gmin stepping in both runs. The unchanged bench took 573 CPU s at tt on an idle machine and 732.6 s here. Scaled by that ratio, which was not measured, the bench would take about 495 s (8.3 minutes) at tt on an idle machine and its block runs about 410 s (6.8 minutes), so the block runs still miss their 6 CPU minutes a corner and the model bench its 7 minutes at tt. Of the simulations left, the clocked decks (154 to 184 s here), the comparator steps (148 to 192 s) and the hold-node steps (96 to 118 s) weigh most.

## Figures

Every printed figure of the model bench, all 60 thresholds and the sub-ADC gain came out the same as before at the three corners, in the runs of the tables above:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| converge_symbols | 26800 | 37040 | 41136 |
| offset_residual_mv | 2.519 | 1.715 | 1.038 |
| gain_mismatch_pct | 3.448 | 1.566 | 2.032 |
| trim_wander_codes | 1.017 | 0.9107 | 3.323 |
| pd_margin_mv | 15.93 | 18.07 | 28.89 |
| pd_margin_close_q | 7.72 | 5.41 | 14.28 |
| isi_sum | 0.0666 | 0.0587 | 0.0936 |
| peak_mv | 118.3 | 89.821 | 149.47 |
| sub-ADC 0 gain | 0.973966 | 1.000461 | 0.925955 |

The thresholds keep the 0.25 mV resolution of the old search, because both brackets halve to 0.25 mV on the same grid around the tap. The ladder fault, the other corners and wire factors, and the lane and sndr benches, which make the same block runs, were not run with this change.

## Per-sub-ADC gains

The gain of each sub-ADC on its own hold node was not added. Its search costs what the hold-node search of sub-ADC 0 costs (96 to 118 CPU s in the runs above), so the other three sub-ADCs would add about 290 to 350 CPU s on this machine, roughly 240 s on an idle one, and the block runs would then exceed their 6 CPU minutes by more than they do now.
