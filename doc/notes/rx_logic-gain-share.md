# Logic: gain step's share of its window

The model bench read gain_mismatch 1.752 % at tt, 2.095 at ss_hot, 3.061 at ss_cold and 3.416 at ff_cold against 2, and the logic bench's two gain kicks never came back. A gain trim stepped when its vote sum exceeded the mean of the four by a share s of its window: 12.5 % in the fast gear (an excess of 32 over 256 samples) and 25 % in the slow gear (256 over 1,024).

## Gear arithmetic

A code that a gain error changes moves one vote from −1 to +1, which moves the sub-ADC's own sum by 2 and the mean of the four by 0.5, so its excess moves by at most 1.5.
A step therefore needs at least s N / 1.5 changed codes in a window of N samples.
If every changed code is an outer symbol, which are half the samples, a fraction 4 s / 3 of the outer symbols moves by one code (20 mV), and the outer mean moves by 26.7 s mV.
The row fits a line through the mean outputs at the four levels, whose slope moves by Δ / 142.4 for outer means moved by ±Δ mV, and it reads the sub-ADC's distance from the mean of four, which is three quarters of its own error.
A gain error smaller than 0.75 × 26.7 s / 142.4 = 0.14 s on the row's fit can therefore never pass the step: 1.76 % in the fast gear, 3.5 % in the old slow gear. Fewer changed codes per gain code, as when the levels lie far from the thresholds, hide more.

| gear | samples N | gain step at an excess over the mean of | s | smallest error that can step, on the row's fit | random votes reach the step at |
|---|---|---|---|---|---|
| fast | 256 | 32 | 12.5 % | 1.76 % | 2.3 σ |
| slow, before | 1,024 | 256 | 25 % | 3.5 % | 9.2 σ |
| slow, now | 4,096 | 256 | 6.25 % | 0.88 % | 4.6 σ |

The excess of random votes over the mean of four has σ = √(0.75 N), 55.4 for 4,096 samples.
The offsets decide on the same 64 windows, past 16 D = 512, the fast gear's share of 12.5 % (8 σ of random votes).
Each slow decision takes 16,384 symbols. The training now runs 262,144 symbols, so with lock by 65,536 symbols and the slow gear 65,536 symbols later, at least seven slow decisions are made before the figures are read.
The change is in `rx_adaptation` (a 6-bit window count and 14-bit trim sums) and in `Logic::end_window`.

## Results

The first form of the change kept the offsets on 16 windows and moved only the gains to 64. The table gives the gain mismatch at tt, worst over the eight noise seeds, and trim_wander_codes with seed alder. The first form's figures are those of its own model bench run (`signoff sim signoff/seaglass_rx.toml model --corner tt`, uncommitted), and the others come from `rx_model train` on that run's parameter files, whose block runs do not depend on the logic.

| logic | tt | tt, wire = 2 | trim_wander_codes at tt |
|---|---|---|---|
| before (c351465) | 1.346 (seed alder only) | | 1.426 |
| offsets on 16 windows, gains on 64 | 1.082 | 2.312 | 1.451 |
| both on 64 windows (fe4e9f9) | 1.177 | 2.591 | 0.9345 |

The offsets of the first form dithered over three codes after lock at tt (sub-ADC 1 from −4 to −2), as they do with the logic before the change on the same file, and deciding them on 64 windows with the same share holds each within one code.

### Model bench runs

`signoff sim signoff/seaglass_rx.toml model --corner CORNER` on fe4e9f9 (model, worst over the eight noise seeds, trim_wander_codes with seed alder), against the gain mismatch of the last CI run before the change:

| corner | gain_mismatch_pct before | gain_mismatch_pct | offset_residual_mv | converge_symbols | trim_wander_codes | pd_margin_mv |
|---|---|---|---|---|---|---|
| tt | 1.752 | 1.177 | 1.029 | 28,848 | 0.9345 | 20 |
| ss_cold | 3.061 | 3.025 | 2.073 | 26,800 | 0.5163 | −2.42 |
| ff_hot | 3.3e-14 | 3.3e-14 | 1.2e-14 | 22,704 | 0 | 0 |
| ss_hot | 2.095 | 1.178 | 0.1919 | 28,848 | 0 | 0 |
| ff_cold | 3.416 | 3.349 | 1.418 | 32,944 | 0.9916 | 10.41 |
| tt, wire = 2 | | 2.591 | 1.573 | 28,848 | 0.9345 | 20 |
| ss_cold, wire = 2 | | 2.647 | 1.725 | 26,800 | 0 | −2.5 |
| ff_hot, wire = 2 | | 0 | 4.4e-15 | 22,704 | 0 | 0 |
| ss_hot, wire = 2 | | 0.3942 | 0.158 | 28,848 | 0 | 20 |
| ff_cold, wire = 2 | | 4.028 | 1.358 | 32,944 | 0 | 10.41 |

The share alone brings tt and ss_hot within the 2 % row and leaves ss_cold and ff_cold above 3 %. The ff_hot figures are explained in the note "Model: identical seeds and a zero residual at ff_hot". The pd_margin at ss_cold moved from 0.47 to −2.42 mV with the new codes, and at ff_cold from 8.05 to 10.41 mV.

## What else holds the gains apart

The comparator inputs of one level span only 7 mV at tt and 4 to 5 mV at ff_hot, against the 20 mV LSB and about 1.5 mV of noise. Most levels read one code in every symbol, so the votes and the row's fit both see only the few symbols that lie near a threshold.

The row's fit is flat over several gain codes and jumps when a symbol crosses a threshold. At tt with seed poplar it reads 1.177 %, unchanged for sub-ADC 0's gain over ±3 codes, and 0.62 % with sub-ADC 3's gain three codes higher. The best within ±3 codes of the four trained gains is 0.46 %, and 0.69 % at tt with wire = 2 and seed willow, which trained to 2.591 %.

The sign-sign vote does not balance where the fit is smallest. On the logic bench's tt file with seed rowan, sub-ADC 2 was held at gain codes around its trained code 61 (override_trims) and its excess over the mean of four counted over 4,096 samples:

| gain code − 61 | −6 | −5 | −4 | −3 | −2 | −1 | 0 | +1 | +2 | +3 | +4 | +5 | +6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sign-sign excess | +45 | +16 | −44 | −100 | −96 | −172 | −206 | −256 | −314 | −280 | −362 | −416 | −505 |
| level-weighted excess | +684 | +588 | +484 | +355 | +366 | +192 | +99 | −16 | −137 | −68 | −240 | −317 | −560 |

The sign-sign excess moves by about 46 a code and is zero five codes below the trained code, while the fast gear left the gain where its excess of −206 (5 %) stays under both gears' steps. The vote counts an inner and an outer symbol alike, but the least-squares slope weights the outer levels three times the inner, and the thresholds next to the inner levels carry their own comparator offsets (3.66 mV σ at tt). The gains fitted through the 15 thresholds and through the levels therefore differ (0.931, 0.938, 0.968, 0.933 against 0.876, 0.883, 0.893, 0.891 at tt with alder) and need not rank alike.

A vote weighted by the decided level, sgn(e) × v(a), which follows the fit's weights, crosses zero within one code of the trained code, but it moves the same 0.84 σ of random votes per code, so it narrows no dead band. It is not sign-sign, and it was not adopted. With the same thresholds, `rx_model train` over the eight seeds on the parameter files of the runs above gives, against the sign-sign logic:

| corner | sign-sign (model bench) | level-weighted |
|---|---|---|
| tt | 1.177 | 0.792 |
| ss_hot | 1.178 | 1.167 |
| ss_cold | 3.025 | 0.682 |
| ff_cold | 3.349 | 1.561 |
| tt, wire = 2 | 2.591 | 1.487 |

In the RTL and its copy, with the gain votes of each word summed as sgn(e) × v(a) into sums two bits wider, the logic bench (`signoff sim signoff/seaglass_rx.toml logic` on a scratch copy of 2a24699) passed every case with no word differing, `kick_gain_6` passed (both gains back within one code after 81,920 and 147,456 symbols), `kick_gain` still failed (gain 2 written from 63 to 60), and `gain_spread` read 0.435 % at the end against 1.583 %. The trims then wander, though. `rx_model train --seed alder --hold 1000000` gave trim_wander_codes 2.229 at tt, 2.033 at ss_cold, 2.159 at ss_hot and 0.9672 at ff_cold, because an outer symbol near a threshold now casts three votes and the random part of the sum grows by √5. With both gain steps doubled (8 D and 64 D), the wander was still 1.32 at tt and 2.869 at ss_hot, and the worst gain mismatch over the eight seeds rose to 1.143 % at tt, 1.255 % at ss_cold, 1.394 % at ff_cold and 1.042 % at ss_hot.

## Kicked gains

The logic bench's `kick_gain` (sub-ADC 2 written −3 codes) and `kick_gain_6` (+6 on sub-ADC 1, −6 on sub-ADC 2) still do not come back within one code, and they stay listed misses. The −3 kick moves the gain towards the vote's own zero (excess −100), and −6 lies just past it (+45), so neither passes 256. At 46 a code the step at 256 leaves a band of about ±5.6 codes around the vote's zero, against ±11 in the fast gear and ±22 in the old slow gear (256 of 1,024 samples), so the dead band is narrower but not gone, and the fast gear leaves the gain anywhere within its own band.

## Attempts

These were run with `rx_model train` over the eight seeds on the tt files above and dropped.

| change | tt | tt, wire = 2 |
|---|---|---|
| gain votes from the outer levels only | 1.914 | 2.518 |
| slow gear 128 windows after lock instead of 256 | 1.177 | 2.591 |
| slow gear on 256 windows (16,384 samples), gain step at 512 (3.1 %), offsets at 12.5 %, 524,288 symbols | 1.832 | 2.499 |
| level-weighted gain votes sgn(e) × v(a), same thresholds | 0.792 | 1.487 |

A smaller share lets the gains settle closer to the vote's own balance, which at tt lies further from the fit's best than the codes that the 6.25 % share keeps.

## Commands

```
signoff sim signoff/seaglass_rx.toml model --corner tt --out /tmp/h2/model_tt_1
model/rx_model train model_parameters.txt --seed alder --hold 1000000 --trace trace.txt
signoff sim signoff/seaglass_rx.toml logic --out /tmp/h2/logic_2
```

The vote table came from a short program linked with the model's sources, which trains with seed rowan for 262,144 symbols, sets override_trims, writes sub-ADC 2's gain and sums the votes of 1,024 words; it is not kept in the project.
