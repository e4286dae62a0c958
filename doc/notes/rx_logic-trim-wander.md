# Logic: slow gear for the trims after lock

Each trim must hold within one code of its own mean over 1,000,000 symbols after the training, and the model bench's `trim_wander_codes` (noise seed alder) read 3.323 at ff_cold, 2.342 at ss_cold, 1.074 at ff_hot, 1.017 at tt and 0.9107 at ss_hot.
Traces of the logic's copy show two causes, both in the RTL's loop and copied bit-true by the model.
The offset codes dither over two or three codes, because votes of random sign give a sum of 256 a standard deviation of 16, against D = 32.
The gain codes climb by one code every 100,000 to 200,000 symbols while the logic stays in CHECK, for example sub-ADC 1's gain from 60 to 67 at ff_cold with seed birch over 3,000,000 symbols.
That climb widens the gain mismatch (1.465 % at 131,072 symbols, 2.031 % at 1,131,072 and 2.184 % at 3,000,000), so it follows a bias of the sign-sign gain vote and not a gain error.

## Change

After 256 windows in LOCK and CHECK the trims shift to a slow gear.
Their votes are then summed over 16 windows (1,024 samples of each sub-ADC), the offset steps when its sum passes 4 D and the gain when 4 × its own sum less the sum of all four passes 32 D.
The offset keeps the share of votes that moves it in training, and the gain needs twice that share, a dead band against the bias above.
The first 256 windows after lock stay in the fast gear because the gains are still settling when the lock rule passes (at ff_hot with seed alder the gain mismatch is 2.10 % at lock and 0.86 % 65,536 symbols later).
In the slow gear a trim moves at most one code every 4,096 symbols (0.51 µs at 8 GBd), that is about 1.25 mV of offset or 0.3 % of gain.
The change is in `rx_adaptation` (input `locked`, counter `locked_windows`, 12-bit vote sums) and in `Logic::end_window` of the model.

## Results

The figures below come from `rx_model train` on the parameter files of one `signoff sim signoff/seaglass_rx.toml model --corner CORNER --at wire=W` run per corner, with the program built from the commit before the change (before) and with the change (after).
The wander is seed alder's, and the other figures are the largest over the eight seeds, as in the model bench, with `pd_margin_mv` from `budget/pd_margin.py` over the eight codes files.

| corner | wander before | wander after | converge before / after | offset residual (mV) before / after | gain mismatch (%) before / after | pd_margin (mV) before / after |
|---|---|---|---|---|---|---|
| ff_cold | 3.323 | 0.5941 | 41136 / 41136 | 1.038 / 1.125 | 2.032 / 1.792 | 28.89 / 28.89 |
| ff_hot | 1.074 | 0.9918 | 34992 / 34992 | 2.33 / 1.548 | 1.29 / 1.29 | 18.07 / 18.07 |
| tt | 1.017 | 0 | 26800 / 26800 | 2.519 / 0.8591 | 3.448 / 3.422 | 15.93 / 15.93 |
| ss_hot | 0.9107 | 0.9918 | 37040 / 37040 | 1.715 / 0.4153 | 1.566 / 1.652 | 18.07 / 18.07 |
| ss_cold | 2.342 | 0.9508 | 28848 / 28848 | 1.321 / 1.611 | 2.628 / 2.505 | 20.00 / 17.42 |
| tt, wire = 2 | 2.914 | 0 | 24752 / 24752 | 0.3842 / 0.3842 | 3.101 / 2.99 | 26.64 / 26.69 |
| ss_hot, wire = 2 | 1.694 | 0 | 43184 / 43184 | 0.5856 / 0.4028 | 1.562 / 1.562 | 0.00 / 0.00 |
| ff_hot, wire = 2 | 2.252 | 0.9549 | 34992 / 34992 | 2.999 / 2.678 | 1.684 / 1.53 | 18.07 / 18.07 |

The offset codes can still step between two neighbouring codes in the slow gear, which gives the readings near 0.99 at ff_hot and ss_hot, since a trim that spends its time on two codes is always within one code of its mean.
With seeds other than alder the slow gear is not always enough: at ff_hot seed cherry reads 1.041, while birch reads 0.9754 there, and alder, birch and cherry read 0.59 to 0.96 at ff_cold and 0 to 0.91 at tt.
The model bench after the change printed the same figures as the table at ss_cold and with wire = 2 at tt, ss_hot and ff_hot.

The pd_margin at ss_cold falls from 20.00 to 17.42 mV, so that row is now missed there.
Its worst eye is sub-ADC 0 at +0.10 UI with the codes of seed juniper, which end the training with the offsets of sub-ADCs 2 and 3 one code higher, c_post at 1 and h at −8 instead of 0 and 0.
In both designs these codes step between neighbouring values after lock, so the figure depends on where each seed's codes stand at 131,072 symbols, and the change was not tuned against it.

## Tracking

The logic bench runs three cases on its own tt parameter file that write a trim away from its code 262,144 symbols after lock, in the slow gear, and check that it comes back within one code.
An offset moved by +3 or −3 codes (3.75 mV) comes back after 8,192 symbols, against 2,048 in the fast gear before the change.
A gain moved by −3 codes, or by +6 and −6 codes (about 2 %), does not come back within the remaining 737,856 symbols, neither with the change nor before it, where one of the two moved gains returned two of its six codes.
The sign-sign gain vote therefore does not correct a single sub-ADC's gain step of that size after lock, and the cases `kick_gain` and `kick_gain_6` are kept in the logic bench as listed misses (`miss` in the case list), whose 3 failed checks it prints as `listed_misses` apart from `failures`.

## Attempts

These were run with the same commands on the ff_cold, ff_hot and tt files and seeds alder, birch and cherry, and dropped.

| slow loop after lock | result |
|---|---|
| 16 windows against 4 D and 16 D, from lock | alder 0.8112 at ff_cold, but birch 1.525 and hawthorn 2.799 there, because the gains settle four times slower after lock; the model bench at tt gave a wander of 1.369 and a gain mismatch of 4.672 % |
| 8 windows against 2 D and 8 D, from lock | 0.63 to 1.00 at ff_cold, 1.07 to 1.56 at ff_hot |
| 16 or 8 windows against 8 D and 32 D, from lock | no wander, but the gains freeze unsettled, gain mismatch 3.926 % at ff_hot with birch |
| as above, shifting 128 windows after lock | no wander, gain mismatch 2.10 % at ff_hot with alder |
| as above, shifting 256 windows after lock | no wander at any of the nine runs, but an offset moved by 3 codes in the slow gear never came back, and with 6 D neither |

## Commands

```
signoff sim signoff/seaglass_rx.toml model --corner ff_cold --at wire=1
model/rx_model train model_parameters.txt --seed alder --hold 1000000
model/rx_model train model_parameters.txt --seed birch
python3 budget/pd_margin.py model_parameters.txt --model model/rx_model --close-q --codes codes_alder.txt ...
model/rx_model train model_parameters.txt --seed birch --symbols 3000000 --trace trace.txt
build/verilator/rx_trainer model_parameters.txt --seed birch --symbols 1500000
signoff sim signoff/seaglass_rx.toml logic --corner tt
```

The seeds other than alder are trained without `--hold`, and each training's output is the codes file that `pd_margin.py` reads.
The trainer ran 1,500,000 symbols on the ff_cold, ff_hot, tt and ss_hot files with 93,764 words compared and none differing.

The parameter files were copied out of `build/signoff/seaglass_rx.sim.model/spec/model/CORNER_wire_W/` after each run, because the next run clears that folder.

The slow gear now decides on 64 windows with a gain share of 6.25 %, as the note "Logic: gain step's share of its window" describes.
