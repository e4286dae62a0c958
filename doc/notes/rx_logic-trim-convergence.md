# Logic: trims still moving after 65,536 symbols

The model bench printed `converge_symbols` of 22,704 to 32,944 at every corner, which was 16 times the lock word count, the lock time.
The convergence row asks when the correction has settled, so it is now read from the trims themselves.
A trim's steady band is the range of codes that it covers over the second half of a training of 262,144 symbols, widened by one code each way, and a training has converged at the first trace row from which every trim stays within its band.
On the parameter files of `signoff sim signoff/seaglass_rx.toml model --corner C` on revision 41ab8a3, `rx_model train --trace` of that revision with the eight noise seeds converged after up to 110,848 symbols at tt (5 of 8 seeds over 65,536) and 83,200 at ss_hot (8 of 8).

## Cause

The lock rule passes while a trim still steps once every eight windows, so lock does not mean that the trims have settled.
In the fast gear an offset decides on 256 samples of its sub-ADC against D = 32, about 2 σ of random votes, and the offsets walk by one or two codes after lock. At tt with seed birch, offset 0 went from 2 to −1 and back to 3 between 30,976 and 73,984 symbols.
The fast gear stepped a gain past 12.5 % of its samples and the slow gear past 6.25 %, so the fast gear left a gain up to about five codes short of where the slow gear holds it. The slow gear started 256 windows after lock and moved a trim one code every 16,384 symbols. At tt with seed juniper, gain 3 went from 49 to 52 between 78,080 and 209,152 symbols.

## Change

On lock the trims shift to a middle gear for 64 windows, then to the slow gear.
The middle gear sums the trims' votes over 16 windows (1,024 samples) and steps an offset past 4 D and a gain excess past 8 D, the slow gear's shares of 12.5 % and 6.25 %, so the trims settle there and the slow gear holds them.
The fast gear steps a gain past 3 D (9.4 %) in place of 4 D, which leaves each gain within about three codes of the middle gear's point.
The change is in `rx_adaptation` (a 7-bit lock window count, the middle gear's window and limits) and in `Logic::end_window`.

The model bench reads each seed's convergence from its trace and prints the worst as `converge_symbols`, with the lock time beside it as `lock_symbols`, which `rx_model train` and `rx_trainer` now print under that name.
The logic bench's nominal case runs a whole training and checks the same rule.

## Results

Worst over the eight seeds, before from `rx_model train` of 41ab8a3 on the parameter files above, after from the model bench in `signoff sim signoff/seaglass_rx.toml lane model sndr -j 8` on revision 84e72b4, whose parameter files are the same.

| corner | convergence before | convergence after | lock | gain mismatch (%) before / after | offset (mV) before / after | pd_margin (mV) before / after |
|---|---|---|---|---|---|---|
| tt | 110,848 | 24,832 | 28,848 | 1.177 / 1.017 | 1.029 / 1.029 | 19.88 / 19.88 |
| ss_hot | 83,200 | 41,216 | 28,848 | 1.178 / 1.254 | 0.1919 / 0.4284 | −20.12 / −20.12 |
| ss_cold | 85,248 | 39,168 | 26,800 | 3.025 / 2.910 | 2.073 / 1.550 | −38.44 / −2.89 |
| ff_hot | 20,736 | 20,736 | 22,704 | 3.3e-14 / 3.3e-14 | 1.2e-14 / 1.2e-14 | −0.15 / −0.15 |
| ff_cold | 45,312 | 32,000 | 32,944 | 3.349 / 3.286 | 1.418 / 1.750 | −9.86 / −9.86 |
| tt, wire = 2 | 110,848 | 78,080 | 28,848 | 2.591 / 1.810 | 1.573 / 1.398 | 19.77 / 19.77 |
| ss_hot, wire = 2 | 78,080 | 41,216 | 28,848 | 0.3942 / 0.4019 | 0.158 / 0.2804 | −20.12 / −20.12 |
| ss_cold, wire = 2 | 54,528 | 41,216 | 26,800 | 2.647 / 3.260 | 1.725 / 1.712 | −38.44 / −3.12 |
| ff_hot, wire = 2 | 20,736 | 20,736 | 22,704 | 0 / 0 | 4.4e-15 / 4.4e-15 | −0.89 / −0.89 |
| ff_cold, wire = 2 | 67,840 | 37,120 | 30,896 | 4.028 / 3.989 | 1.358 / 1.353 | −9.86 / −10.38 |

The convergence row is met at every corner.
The gain mismatch rose from 1.178 to 1.254 % at ss_hot, within the 2 % row and over the 1 % stretch row as before, and the stretch margin at ff_cold with wire = 2 fell from −9.86 to −10.38 mV. Both stay listed.
At tt with wire = 2, which the row does not hold, seed linden's gain 3 leaves the middle gear two codes short and takes them in the slow gear by 94,464 symbols.
The model's checker counted the same errors at ff_hot (0 to 48 a seed), the lanes carried PRBS7 without error at every corner with the RTL's new codes, the SNDR read 22.48 and 23.76 dB at ss_hot and ss_cold (22.82 and 23.76 before), and the logic bench passed every case but the two listed gain kicks. Its offset kick came back within one code after 32,768 symbols, and its hold case read a slow-gear wander of 0.983 codes against 1.

## Schedules tried

About 190 schedules were run with a copy of the model's logic whose gear settings came from the environment, over the eight seeds on the five wire = 1 parameter files above, each scored on the worst convergence and the worst gain mismatch, and the promising ones on the margin and the trim wander. None kept every gain mismatch and margin figure at or better than before at every corner: the trims stop anywhere within the sign-sign dead band, the row's fit moves in steps as a symbol crosses a threshold, and any change of gear moves both.

| fast gain step | middle gear after lock | worst convergence | what went wrong |
|---|---|---|---|
| 4 D (before) | none, slow gear 256 windows after lock | 110,848 at tt | offsets walk in the fast gear, gains creep in the slow |
| 4 D | 16 windows at 4 D and 8 D, 256 windows | 86,272 at tt | the gains still creep in the slow gear |
| 4 D | 16 windows at 4 D and 8 D, 128 windows | 78,080 at tt | as above |
| 2 D | none, slow gear 256 windows after lock | 88,320 at ss_hot | the offsets still walk in the fast gear |
| 2 D | none, slow gear from lock | 76,032 at ss_cold | gains short of the slow gear's point at lock |
| 2 D | 16 windows at 4 D and 8 D, 128 windows | 49,408 | gain mismatch 3.412 % at ff_cold, margin −11.74 mV there and 19.77 at tt |
| 2 D | 8 windows at 2 D and 4 D, 128 windows | 53,504 | gain mismatch 3.829 % at ff_cold |
| 3 D | 16 windows at 4 D and 8 D, 128 windows | 49,408 | gain mismatch 3.388 % at ff_cold |
| 3 D | 16 windows at 4 D and 8 D, 32 windows | 49,408 | gain mismatch 2.162 % at tt |
| 3 D | 16 windows at 4 D and 8 D, 64 windows, slow gear on 32 windows | 43,264 | gain mismatch 1.254 % at ss_hot, and a change to the slow gear, whose wander was settled before |
| 3 D | 16 windows at 4 D and 8 D, 64 windows (taken) | 41,216 | gain mismatch 1.254 % at ss_hot |

## Commands

```
signoff sim signoff/seaglass_rx.toml model --corner C --out RUN
model/rx_model train RUN/spec/model/C/model_parameters.txt --seed SEED --trace trace.txt
signoff sim signoff/seaglass_rx.toml lane model sndr -j 8
signoff sim signoff/seaglass_rx.toml logic
```

The copy of the logic with its gears in the environment, and the scripts that ran the schedules and read the traces, are not kept in the project.
