# Logic: trims still settling with other mismatch samples

The convergence row was met at every corner with the lane's mismatch seed alder, but `signoff sim signoff/seaglass_rx.toml model_samples --corner tt` on the logic of revision 4522081 printed `converge_symbols` 102,656: with mismatch seed elm every one of the eight noise seeds settled after 65,536 symbols (65,792 to 102,656), while birch read 43,264 and cedar 39,168.
The untrimmed state of a chip is set by its mismatch, so the row must hold for other samples than the one that the lane uses.

## Cause

With seed elm and noise seed linden, sub-ADC 3's gain trim left the acquisition at 59 and the fast gear stepped it one code at nearly every decision, to 69 by symbol 30,976.
It then skipped one decision, and LOCK came at 33,024: the lock rule compared the trims with their values 8 windows before, which holds only two trim decisions, so a trim that is still walking passes as soon as it skips one.
After lock the middle gear makes four decisions, and the slow gear finished the walk at one code every 16,384 symbols, to 76 at 164,096.
The middle and slow gears stepped a gain past 6.25 % of their samples, the share at which the fast gear (3 D, 9.4 % of its 256 samples, about 1.7 σ of random votes) also stops a walk, so the slower gears took up any walk that the lock cut short.
The gains of these samples lie 10 to 17 codes from where the acquisition leaves them, and where the sign-sign excess changes by only about 0.3 % of the window a code, as on the logic bench's tt file (design note "Logic: gain step's share of its window"), the slow gear keeps finding an excess past its step for several codes.
With alder the acquired gains lie within a few codes of their final values, and the gears were chosen on alder alone.

## Change

Two changes, in `rx_sequencer` and `rx_adaptation` and in the bit-true copy (`Logic::end_word` and `Logic::end_window`):

1. The lock rule compares the trims with their values 16 windows before, four trim decisions, and lock comes only at a multiple of 16 windows. The taps are still compared with their values 8 windows before. A trim that steps at most of its decisions now moves two codes in the span and fails the rule, while a trim dithering about its balance, which steps about one decision in eight each way in the fast gear, passes.
2. The fast gear steps a gain past 2 D (6.25 % of its 256 samples), and the middle and slow gears past 16 D and 64 D, 12.5 % of their 1,024 and 4,096 samples, twice the fast gear's share. The fast gear finds the gains, and the slower gears hold them where it left them, so they no longer take up a search at one code every 4,096 or 16,384 symbols. The offsets keep 12.5 % in every gear (D, 4 D and 16 D), as one offset code moves their vote by a large share and the fast gear leaves them well inside it.

The vote, its window sums, the step past D and the current trims are unchanged.
A gain drift after training is now corrected only once its excess passes 12.5 % of the slow gear's samples, twice the share before, so the hold gears track a drift more coarsely than they did.

## Results

Worst over the eight noise seeds with the bit-true copy (`rx_model train --trace`, convergence by the model bench's rule), on the parameter files of `signoff sim` runs of the model bench at every corner and wire factor and of the model_samples bench at tt, before and after the change:

| parameter file | convergence before | convergence after | lock before / after | gain mismatch (%) before / after | offset (mV) before / after |
|---|---|---|---|---|---|
| alder, tt | 24,832 | 25,856 | 28,848 / 32,944 | 1.017 / 1.033 | 1.029 / 1.029 |
| alder, ss_hot | 41,216 | 41,216 | 28,848 / 32,944 | 1.254 / 0.7798 | 0.4284 / 0.2303 |
| alder, ss_cold | 39,168 | 33,024 | 26,800 / 37,040 | 2.91 / 3.363 | 1.55 / 1.969 |
| alder, ff_hot | 20,736 | 20,736 | 22,704 / 24,752 | 3.3e-14 / 3.3e-14 | 1.2e-14 / 1.2e-14 |
| alder, ff_cold | 32,000 | 35,072 | 32,944 / 41,136 | 3.286 / 3.884 | 1.75 / 1.751 |
| alder, tt, wire = 2 | 78,080 | 32,000 | 28,848 / 37,040 | 1.81 / 2.4 | 1.398 / 1.207 |
| alder, ss_hot, wire = 2 | 41,216 | 41,216 | 28,848 / 32,944 | 0.4019 / 0.7695 | 0.2804 / 0.5512 |
| alder, ss_cold, wire = 2 | 41,216 | 29,952 | 26,800 / 37,040 | 3.26 / 2.943 | 1.712 / 1.904 |
| alder, ff_hot, wire = 2 | 20,736 | 20,736 | 22,704 / 24,752 | 0 / 0 | 4.4e-15 / 4.4e-15 |
| alder, ff_cold, wire = 2 | 37,120 | 40,192 | 30,896 / 45,232 | 3.989 / 4.098 | 1.353 / 1.519 |
| birch, tt | 43,264 | 33,024 | 34,992 / 37,040 | 1.867 / 1.816 | 1.387 / 1.558 |
| cedar, tt | 39,168 | 37,120 | 26,800 / 32,944 | 0.531 / 0.4482 | 0.8862 / 0.3636 |
| elm, tt | 102,656 | 41,216 | 37,040 / 49,328 | 4.066 / 4.972 | 1.101 / 2.031 |

The convergence now holds on every file, elm among them.
The gain mismatch and the margin move with the codes at which each training ends, and several listed misses are worse: the gain mismatch at ss_cold rose from 2.91 to 3.363 % and at ff_cold from 3.286 to 3.884 %, both over the 2 % row as before, and the budget's `pd_margin_mv` (`budget/pd_margin.py` over the eight codes files) fell from −9.86 to −11.74 mV at ff_cold, where seed birch now ends with c_post 5 and h −40 in place of 4 and −32. It rose from −2.89 to −0.62 mV at ss_cold and is unchanged at the other corners and at every corner with wire = 2. The gain mismatch at tt rose from 1.017 to 1.033 %, over the 1 % stretch row as before, and fell at ss_hot from 1.254 to 0.7798 %.
The hold gears no longer refine a gain after lock, and the refinement that the slow gear made before is the creep that broke the row: the gains now end where the fast gear's dither left them at lock.

### Further samples

Six more named mismatch seeds (dogwood, fir, ginkgo, hazel, ivy and larch) were added to a scratch copy of the mismatch module, not to the project, and the model_samples bench made their parameter files at tt, dogwood, fir and ginkgo also at ss_cold, ff_cold and ss_hot, and hazel, ivy and larch at ss_cold, ff_cold and ff_hot. These files were used to compare the schedules below, so they are not a held-out set. Worst convergence over the eight noise seeds, before and after:

| corner | dogwood | fir | ginkgo | hazel | ivy | larch |
|---|---|---|---|---|---|---|
| tt | 45,312 / 28,928 | 35,072 / 34,048 | 41,216 / 35,072 | 84,224 / 40,192 | 53,504 / 50,432 | 88,320 / 40,192 |
| ss_cold | 43,264 / 39,168 | 61,696 / 36,096 | 96,512 / 42,240 | 41,216 / 37,120 | 73,984 / 45,312 | 41,216 / 25,856 |
| ff_cold | 78,080 / 40,192 | 39,168 / 33,024 | 104,704 / 51,456 | 65,792 / 42,240 | 90,368 / 53,504 | 86,272 / 46,336 |
| ss_hot | 39,168 / 41,216 | 39,168 / 45,312 | 30,976 / 41,216 | | | |
| ff_hot | | | | 20,736 / 22,784 | 20,736 / 20,736 | 33,024 / 30,976 |

Before the change 9 of these 24 files missed 65,536; after it the largest is 53,504.

## Schedules tried

Each schedule ran the copy over the eight noise seeds on a set of files: A is the 13 files of the first table, B adds the six further samples at tt, C adds dogwood, fir and ginkgo at ss_cold, ff_cold and ss_hot, and D adds hazel, ivy and larch at ss_cold, ff_cold and ff_hot.
"fast", "middle" and "slow" are the gain steps over 256, 1,024 and 4,096 samples of each sub-ADC, and the lock span is the trims' comparison span in windows. Every row kept the offsets at D, 4 D and 16 D.

| lock span | fast | middle | slow | files | worst convergence | what went wrong |
|---|---|---|---|---|---|---|
| 8 (before) | 3 D | 8 D | 32 D | D | 104,704, ginkgo at ff_cold (102,656 with elm) | lock while a gain walks, the slow gear finishes the walk |
| 8 | 2 D | 12 D | 48 D | A | 82,176, elm | lock still cuts the walk short |
| 8 | 2 D | 8 D | 32 D | A | 110,848, ff_cold with wire = 2 | the same, and creep at the slow gear's share |
| 32 | 3 D | 8 D | 32 D | A | 110,848, elm | dithering trims fail the rule: lock at up to 61,616 symbols, and one elm training reaches the time-out |
| 16 | 3 D | 8 D | 32 D | A | 106,752, elm | the slow gear still takes up the walk |
| 16 | 3 D | 12 D | 48 D | A | 69,888, elm | the fast gear's share equals that of the slower gears |
| 16 | 3 D | 8 D | 48 D | B | 53,504, elm | met on B, not run on C; gain mismatch 1.731 % at tt |
| 16 | 2 D | 12 D | 48 D | C | 73,984, ginkgo at ff_cold | a gain past 9.4 % in the slow gear after a walk that slowed before lock |
| 16 | 2 D | 8 D | 48 D | B | 69,888, ivy | the middle gear still steps after 65,536 symbols when lock is late |
| 16 | 3 D | 8 D | 64 D | D, without ss_cold larch | 86,272, ivy at ff_cold | as above; gain mismatch 1.731 % at tt |
| 16 | 2 D | 8 D | 64 D | C | 69,888, ivy | as above |
| 24 | 2 D | 12 D | 48 D | C | 76,032, ginkgo at ff_cold | two trainings reach the time-out |
| 16, and the middle gear again after any step in a slower gear | 2 D | 12 D | 48 D | C | 119,040, dogwood at ss_cold | the middle gear's own steps keep it running |
| 16 (taken) | 2 D | 16 D | 64 D | D | 53,504, ivy at ff_cold | gain mismatch and ff_cold margin as above |

## Commands

```
signoff sim signoff/seaglass_rx.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 4 --out RUN
signoff sim signoff/seaglass_rx.toml model_samples --corner tt --out RUN
model/rx_model train RUN/spec/model/C/model_parameters.txt --seed SEED --symbols 262144 --trace trace.txt
python3 budget/pd_margin.py model_parameters.txt --model model/rx_model --close-q --codes codes_SEED.txt ...
signoff sim signoff/seaglass_rx.toml lane model sndr model_samples -j 8
signoff sim signoff/seaglass_rx.toml logic
```

The copy of the logic with its gears and lock span in the environment, the scratch mismatch seeds and the scripts that ran the schedules and read the traces are not kept in the project.
