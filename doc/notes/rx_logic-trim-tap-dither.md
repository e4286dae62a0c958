# Logic: trims following the main tap's dither

With the lock rule and gears of revision d1d0718 the convergence row was met with seed alder at every corner and with birch, cedar and elm at tt.
The model_samples bench with six more named seeds (maple, oak, rowan, spruce, yew and aspen, the same 27 mV over the root of the fin count, hashed by name) printed `converge_symbols` 82,176 at tt and 69,888 at ff_cold against 65,536 (`signoff sim` of revision 00b7c9e).
At tt, oak with noise seeds cherry and juniper settled after 82,176 symbols, and lock came as late as 65,712 (oak) and 69,808 (maple).
At ff_cold, rowan with noise seeds alder, birch and linden settled after 65,792, 69,888 and 69,888.

## Cause

After lock the trims stepped on in the slow gear.
With oak at tt and noise seed juniper, sub-ADC 3's offset stepped from -10 to -11 and -12 at 82,176 and 98,560, and its gain from 53 to 48 by 213,248.
With rowan at ff_cold and noise seed birch, sub-ADC 2's gain stepped from 60 to 57 over 69,888 to 168,192.

c_main steps by one every window between two values, 341 and 342 for oak at tt.
With about 1 mV of noise against a 20 mV LSB most samples read a code set by their pattern, so the equalised output of a pattern takes one value a tap setting.
The sign-sign vote on c_main balances where the error of a code that many symbols read crosses zero (3 × 341 = 1023 and 3 × 342 = 1026 against 1024, or 11 × 279 = 3069 and 11 × 280 = 3080 against 3072 at ff_cold).
Each c_main step therefore flips the error sign of every symbol on that code, and with it the trims' votes.
c_main alternates every 512 symbols and the PRBS7 symbols of one sub-ADC repeat every 508, so the patterns that fall in the windows at each value rotate with a period of about 65,000 symbols.
In an earlier count of oak at tt with noise seed juniper, whose figures were not counted again for this note, sub-ADC 3's gain excess was -22.1 % of its samples in windows at 341 and 0.0 % at 342, and sub-ADC 0's slow-gear offset sum read from -12.4 to +6.7 % over consecutive decisions with its offset held at -16.
A trim that the fast gear left where its sum balanced passed the slow gear's 12.5 % at some decisions and walked one code every 16,384 symbols.
The schedule of d1d0718 was chosen on samples where this swing stayed under the step.

## Change

The trims' votes (`rx_equaliser` and `Logic::process_word`) skip a symbol whose error is less than 16 from its level.
One step of an FFE tap moves a symbol's error by its code magnitude, at most 15, so only a symbol within 15 of its level can have its sign flipped by the dither of c_main (or of c_pre and c_post), and a trim step leaves such a symbol's code, and so its error, as it is.
A symbol whose code a trim step changes moves by twice c_main, several hundred, and still votes.
The taps keep every symbol's vote, because c_main must still place the levels.
The sign-sign votes, their window sums, the step past D, the gears, the lock rule and the current trims are unchanged.
A zone of 64 was tried first, because it also covers one step of h on an outer level (8 × 3 = 24) together with a step of c_main. With 64, and with 32, the logic bench's case kick_offset fails: sub-ADC 3's offset, written from 7 to 4, comes back to 5 only in 1,000,000 symbols. Its cause was not traced. With 128, seed alder's gain mismatch at tt is 2.428 %. The zone of 16 is the bound of one FFE tap's step, it passes every case of the logic bench, and on the development files below the worst convergence was 57,600 with 32 (larch at ff_cold), 49,408 with 64 and 49,408 with 128, against 49,408 with 16.

## Results

Worst over the eight noise seeds with the bit-true copy (`rx_model train --trace`, convergence by the model bench's rule), before and after the change, on parameter files made by the model bench with seed alder at every corner and wire factor, by the model_samples bench in a scratch copy with seeds dogwood, fir, ginkgo, hazel, ivy and larch at tt, ff_cold and ss_cold (the development files, on which the zones were compared), and with seeds beech, chestnut, hickory, laurel, magnolia and sequoia at tt and ff_cold, which were run only once the zone was chosen.
The range is the largest span of any trim after lock over a run of 1,048,576 symbols.

| parameter file | convergence before | convergence after | lock before / after | range after lock before / after | gain mismatch (%) before / after | offset (mV) before / after |
|---|---|---|---|---|---|---|
| alder tt | 25,856 | 24,832 | 32,944 / 28,848 | 2 / 0 | 1.033 / 1.506 | 1.029 / 1.009 |
| alder ff_cold | 35,072 | 27,904 | 41,136 / 32,944 | 1 / 1 | 3.884 / 3.515 | 1.751 / 1.465 |
| alder ff_hot | 20,736 | 20,736 | 24,752 / 24,752 | 0 / 0 | 0 / 0 | 0 / 0 |
| alder ss_cold | 33,024 | 27,904 | 37,040 / 32,944 | 1 / 1 | 3.363 / 3.253 | 1.969 / 0.5657 |
| alder ss_hot | 41,216 | 21,760 | 32,944 / 28,848 | 2 / 0 | 0.7798 / 1.29 | 0.2303 / 0.7278 |
| alder tt, wire = 2 | 32,000 | 27,904 | 37,040 / 32,944 | 1 / 0 | 2.4 / 1.921 | 1.207 / 1.161 |
| alder ff_cold, wire = 2 | 40,192 | 47,360 | 45,232 / 53,424 | 1 / 1 | 4.098 / 4.004 | 1.519 / 1.815 |
| alder ff_hot, wire = 2 | 20,736 | 20,736 | 24,752 / 24,752 | 0 / 0 | 0 / 0 | 0 / 0 |
| alder ss_cold, wire = 2 | 29,952 | 33,024 | 37,040 / 37,040 | 1 / 1 | 2.943 / 3.416 | 1.904 / 0.7182 |
| alder ss_hot, wire = 2 | 41,216 | 21,760 | 32,944 / 28,848 | 2 / 0 | 0.7695 / 1.044 | 0.5512 / 0.6084 |
| beech tt | 32,000 | 27,904 | 37,040 / 32,944 | 1 / 0 | 2.23 / 1.43 | 1.046 / 0.7912 |
| chestnut tt | 45,312 | 37,120 | 49,328 / 41,136 | 2 / 1 | 2.878 / 2.466 | 2.455 / 2.14 |
| hickory tt | 45,312 | 29,952 | 28,848 / 37,040 | 2 / 0 | 0.5198 / 1.038 | 0.7963 / 1.582 |
| laurel tt | 41,216 | 20,736 | 32,944 / 24,752 | 2 / 0 | 0.2316 / 0.6958 | 0.2361 / 0.3584 |
| magnolia tt | 29,952 | 25,856 | 37,040 / 32,944 | 2 / 0 | 2.498 / 2.641 | 1.264 / 1.134 |
| sequoia tt | 37,120 | 29,952 | 41,136 / 37,040 | 3 / 1 | 3.172 / 2.688 | 2.574 / 1.972 |
| beech ff_cold | 41,216 | 41,216 | 49,328 / 49,328 | 1 / 1 | 2.276 / 2.061 | 1.853 / 2.066 |
| chestnut ff_cold | 34,048 | 30,976 | 41,136 / 37,040 | 1 / 0 | 2.206 / 2.085 | 1.82 / 1.474 |
| hickory ff_cold | 39,168 | 38,144 | 45,232 / 45,232 | 2 / 1 | 2.851 / 4.195 | 2.336 / 1.231 |
| laurel ff_cold | 41,216 | 26,880 | 32,944 / 32,944 | 2 / 0 | 0.7594 / 0.7878 | 0.5737 / 1.189 |
| magnolia ff_cold | 27,904 | 27,904 | 32,944 / 45,232 | 1 / 1 | 1.828 / 1.455 | 1.772 / 1.773 |
| sequoia ff_cold | 35,072 | 35,072 | 41,136 / 41,136 | 1 / 1 | 2.541 / 2.724 | 0.8427 / 0.8435 |
| dogwood tt | 28,928 | 28,928 | 32,944 / 32,944 | 1 / 0 | 2.082 / 1.906 | 0.7423 / 1.421 |
| fir tt | 34,048 | 36,096 | 41,136 / 45,232 | 1 / 1 | 1.766 / 1.903 | 3.15 / 2.351 |
| ginkgo tt | 35,072 | 34,048 | 41,136 / 41,136 | 2 / 0 | 2.948 / 2.112 | 1.452 / 1.414 |
| hazel tt | 40,192 | 38,144 | 45,232 / 45,232 | 2 / 0 | 2.22 / 2.309 | 2.272 / 1.957 |
| ivy tt | 50,432 | 47,360 | 57,520 / 57,520 | 2 / 1 | 2.121 / 2.537 | 1.074 / 1.329 |
| larch tt | 40,192 | 38,144 | 45,232 / 45,232 | 1 / 1 | 4.071 / 3.067 | 2.14 / 1.488 |
| dogwood ff_cold | 40,192 | 36,096 | 45,232 / 41,136 | 1 / 1 | 3.812 / 3.912 | 1.466 / 1.597 |
| fir ff_cold | 33,024 | 23,808 | 37,040 / 28,848 | 1 / 0 | 0.3916 / 0.2549 | 0.8802 / 0.8789 |
| ginkgo ff_cold | 51,456 | 41,216 | 57,520 / 45,232 | 1 / 1 | 4.284 / 3.533 | 2.022 / 0.9205 |
| hazel ff_cold | 42,240 | 41,216 | 49,328 / 45,232 | 1 / 1 | 0.7574 / 0.2264 | 0.9597 / 0.9595 |
| ivy ff_cold | 53,504 | 44,288 | 53,424 / 49,328 | 6 / 0 | 0.8645 / 0.8634 | 0.6165 / 0.7846 |
| larch ff_cold | 46,336 | 49,408 | 53,424 / 57,520 | 1 / 1 | 2.636 / 3.453 | 2.039 / 2.322 |
| dogwood ss_cold | 39,168 | 29,952 | 45,232 / 37,040 | 1 / 1 | 1.861 / 1.379 | 1.323 / 1.517 |
| fir ss_cold | 36,096 | 29,952 | 41,136 / 37,040 | 0 / 0 | 2.817 / 1.27 | 0.9392 / 1.453 |
| ginkgo ss_cold | 42,240 | 37,120 | 49,328 / 41,136 | 1 / 1 | 4.57 / 2.362 | 3.606 / 3.075 |
| hazel ss_cold | 37,120 | 28,928 | 41,136 / 37,040 | 0 / 0 | 2.765 / 0.9867 | 0.9891 / 0.7707 |
| ivy ss_cold | 45,312 | 45,312 | 49,328 / 49,328 | 0 / 0 | 0.4706 / 0.4706 | 0.972 / 0.8984 |
| larch ss_cold | 25,856 | 28,928 | 32,944 / 32,944 | 1 / 0 | 2.137 / 2.114 | 0.9304 / 0.8149 |

Over the 38 files other than ff_hot, convergence fell from 38,144 to 33,240 symbols on average and from 53,504 to 49,408 at worst, and no trim spans more than one code after lock (up to 6 before, ivy at ff_cold).
The gain mismatch fell from 2.26 to 2.08 % on average and from 4.570 to 4.195 % at worst, better in 22 files and worse in 15, and the offset from 1.46 to 1.33 mV on average and from 3.606 to 3.075 mV at worst.

The model_samples bench itself, `signoff sim signoff/seaglass_rx.toml lane model sndr model_samples logic -j 8` on revision 676a993, worst over the eight noise seeds of each sample (before: 00b7c9e):

| sample | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| birch | 33,024 | 29,952 | 44,288 | 37,120 |
| cedar | 37,120 | 20,736 | 48,384 | 44,288 |
| elm | 41,216 | 37,120 | 48,384 | 48,384 |
| maple | 50,432 | 44,288 | 45,312 | 47,360 |
| oak | 82,176 | 53,504 | 48,384 | 44,288 |
| rowan | 25,856 | 25,856 | 69,888 | 39,168 |
| spruce | 29,952 | 27,904 | 27,904 | 28,928 |
| yew | 39,168 | 36,096 | 44,288 | 36,096 |
| aspen | 45,312 | 35,072 | 40,192 | 35,072 |

The row now reads 53,504 at tt and 48,384 at ff_cold, with lock by 57,520 and 53,424.

## Figures made worse

With seed alder the model bench's gain mismatch rose at tt from 1.033 to 1.506 % and at ss_hot from 0.7798 to 1.29 %, both still within 2 % but further from the stretch row's 1 %, and fell at ss_cold from 3.363 to 3.253 % and at ff_cold from 3.884 to 3.515 %.
The peak-distortion margin fell at tt from 19.88 to 19.77 mV and at ss_cold from -0.62 to -2.89 mV, where noise seeds cherry and linden end at codes whose slicer lies further off the eye between levels 2 and 3, and rose at ff_cold from -11.74 to -9.86 mV; ss_hot, ff_hot and every wire = 2 figure are unchanged.
These are the codes of one sample moving, and the files above show no trend either way, but they are listed misses made worse, and they stay in the pending list with their new figures.
Over the nine samples of the model_samples bench the gain mismatch reaches 4.216 % at tt (spruce) and 7.716 % at ff_cold (elm), so the 2 % that seed alder meets at tt is not met by every sample.
The logic bench's kick cases kick_gain and kick_gain_6 still fail the same three checks, and no kicked gain moves back at all.
