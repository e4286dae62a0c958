# Logic: gain mismatch at ss_hot over mismatch samples

The model bench meets the gain mismatch row at ss_hot with seed alder (1.29 %), but with other mismatch samples the row misses there.
The gain_samples bench, the model_samples bench's steps with mismatch seeds acacia, quince, hemlock, ebony, rosewood and tamarind at ss_hot, printed 2.647 % against 2 (acacia with noise seed alder), `signoff sim signoff/seaglass_rx.toml gain_samples --corner ss_hot` on revision 361497d, whose logic is that of 676a993.
The same parameter files trained with the bit-true copy of the logic before the trims' votes skipped the symbols on their levels (the logic of e6e854f) give 1.418 % for acacia, so the zone of design note "Logic: trims following the main tap's dither" lost this sample; tamarind misses under that earlier logic (2.294 %) and not under the present one (1.701 %).

| mismatch seed | before the zone (%) | present logic (%) |
|---|---|---|
| acacia | 1.418 | 2.647 |
| quince | 1.135 | 1.644 |
| hemlock | 0.231 | 1.084 |
| ebony | 0.737 | 0.801 |
| rosewood | 1.302 | 1.222 |
| tamarind | 2.294 | 1.701 |

## Cause

The zone holds the symbols on their levels out of the trims' votes, while each step still asks for a share of all the samples of its decision.
With the zone in TRAIN the trims pass the lock rule sooner (by 24,752 symbols with every noise seed for development seed dogwood at ss_hot, against up to 32,944 before the zone) and stop where the fast gear left them.

The better figures before the zone, though, were made after lock.
On all six development seeds at ss_hot the logic before the zone reads lower than attempt 1 below, which trains the same way up to lock, and in the case traced the difference came from offset steps alone.
With development seed dogwood at ss_hot and noise seed birch, the logic before the zone and attempt 1 below (the zone after lock only) train alike up to lock at 28,848 symbols and end with the same gain codes, 45, 73, 87 and 50.
Before the zone the offsets then step on (sub-ADC 1 from -2 to -3, sub-ADC 2 from -4 to -6 and sub-ADC 3 from -12 to -11 by 65,536 symbols) and the figure reads 0.414 %; with attempt 1 they stay at lock and it reads 0.784 %.
The row fits the mean output codes at the four levels, so an offset step that moves which code a level's symbols read moves the fitted slopes as well.
These post-lock steps are of the kind that broke the convergence with seed oak at tt (sub-ADC 3's offset stepping at 82,176 and 98,560 symbols), which the zone stopped.

Not every sample is lost by the zone: development seed ivy at ss_hot reads 2.691 % on the present logic and 2.796 % before the zone, and tamarind misses before the zone only.
The fault report's count of the symbols that the zone holds out (61 to 98 % of a sub-ADC's symbols at ss_hot) was not repeated.

## Attempts

Each was written in a scratch copy of the bit-true model (`Logic::process_word` and `Logic::end_window`) and trained with the eight noise seeds of the model bench for 262,144 symbols, convergence by the model bench's rule.
The development files were the model bench's parameter files of seed alder (every corner, and tt with wire = 2) and the gain_samples bench's steps in scratch copies with seeds dogwood, fir, ginkgo, hazel, ivy and larch at ss_hot, tt and ff_cold.
Attempt 1 was also written in `rx_equaliser` (a `locked` input from `rx_logic`); since the model ruled it out, the logic bench was not run on it.

1. The zone only after lock, as the fault report proposed: in TRAIN every symbol votes, so the gains can pass their share of the whole window. TRAIN then runs as before the zone and lock comes at the same symbol; after lock the zone stops the trims' steps as in the present logic, so the offsets' post-lock steps of the earlier logic are gone as well. Seed alder at tt read 2.037 %, against 1.506 % now, so a binding row that holds would fail, and at ss_hot the development seeds read up to 2.866 % (ivy).
2. Steps past a share of the votes cast rather than of the samples, so that the zone does not raise the share that a trim's voters must agree by: (a) in TRAIN, for offsets and gains, and (b) after lock, for the offsets only. With (a) the gains ended up to 31 codes from the present logic's (dogwood with noise seed alder: 33, 65, 89 and 80 against 48, 73, 86 and 49), up to three of the eight trainings of a file never locked, and convergence reached 77,056 symbols. With (b) seed alder at tt read 2.326 % and ivy at ss_hot 4.151 %.
3. Offset votes on every symbol, with the zone kept for the gains, which restores the offsets' post-lock steps of the earlier logic. Most development files at ss_hot came near the earlier logic's figures, but ivy read 4.183 %, and hazel at tt 2.673 % against 2.309 % now.

Worst gain mismatch over the eight noise seeds (%), development files:

| file | present logic | before the zone | attempt 1 | attempt 2a | attempt 2b | attempt 3 |
|---|---|---|---|---|---|---|
| alder tt | 1.506 | 1.033 | 2.037 | 1.572 | 2.326 | 1.731 |
| alder ss_hot | 1.290 | 0.780 | 0.967 | 0.567 | 2.171 | 0.780 |
| alder ss_cold | 3.253 | 3.363 | 3.291 | 3.009 | 3.253 | 3.302 |
| alder ff_hot | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| alder ff_cold | 3.515 | 3.884 | 3.884 | 3.695 | 3.614 | 3.614 |
| alder tt, wire = 2 | 1.921 | 2.400 | 2.104 | 2.321 | 2.161 | 2.026 |
| dogwood ss_hot | 0.877 | 0.414 | 1.025 | 0.000 | 0.681 | 0.604 |
| fir ss_hot | 0.251 | 0.116 | 0.503 | 0.087 | 0.000 | 0.116 |
| ginkgo ss_hot | 1.000 | 0.238 | 1.000 | 0.159 | 0.238 | 0.238 |
| hazel ss_hot | 2.250 | 1.431 | 1.565 | 2.095 | 1.114 | 1.197 |
| ivy ss_hot | 2.691 | 2.796 | 2.866 | 1.766 | 4.151 | 4.183 |
| larch ss_hot | 0.806 | 0.234 | 0.533 | 0.642 | 0.883 | 0.234 |

Worst convergence (symbols) on the same files: present logic at most 37,120, before the zone at most 45,312, attempt 1 at most 44,288, attempt 2a 77,056 with trainings that never locked at ss_hot, attempt 2b at most 33,024 and attempt 3 at most 45,312.
Attempt 2b was also run on dogwood, fir and ginkgo at tt and ff_cold, and attempt 3 on the development files at ff_cold and at tt (larch at tt was not run), where attempt 3 converged within 51,456 symbols (ivy at tt) and read at most 3.824 % (dogwood at ff_cold).

Only once every attempt had been ruled out on the development files were the gain_samples bench's six parameter files trained with each, for the record; no choice was made on them:

| mismatch seed | present logic | before the zone | attempt 1 | attempt 2a | attempt 2b | attempt 3 |
|---|---|---|---|---|---|---|
| acacia | 2.647 | 1.418 | 1.737 | 1.725 | 2.647 | 2.911 |
| quince | 1.644 | 1.135 | 1.646 | 2.206 | 1.301 | 1.550 |
| hemlock | 1.084 | 0.231 | 1.160 | 0.000 (two trainings never locked) | 0.231 | 0.231 |
| ebony | 0.801 | 0.737 | 0.687 | 0.516 | 0.792 | 0.679 |
| rosewood | 1.222 | 1.302 | 2.386 | 0.476 (one never locked) | 2.592 | 1.302 |
| tamarind | 1.701 | 2.294 | 2.521 | 2.181 | 2.041 | 2.041 |

## Outcome

No change tried meets 2 % at ss_hot over the development seeds, two of them break the gain mismatch row with seed alder at tt, and the logic before the zone misses at ss_hot as well (tamarind, and ivy among the development seeds).
The convergence row is binding; over the model_samples bench's nine samples it is met with the present votes and was missed without the zone (82,176 symbols with oak on 430ad4d). The attempts were not run on those nine samples.
So the logic of 676a993 stays, and the row `gain_mismatch_samples` is listed as unmet at ss_hot with 2.647 %.
