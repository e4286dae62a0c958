# Model: errors at ff_hot under a 20 mV margin

At ff_hot the model bench printed a pd_margin of 20.00 mV while the logic's bit-true PRBS checker counted 27, 33, 0, 33, 36, 36, 48 and 0 errors in 476,777 bits over the eight noise seeds. `signoff sim signoff/seaglass_rx.toml model --corner ff_hot` on revision d04a2d4 gave the same figures as the CI run of aba366d. The errors come from the margin, which measured each eye between its two levels wherever the logic's slicer lay. At ff_hot the slicer lies on a code, and the 20 mV eye lies beside it.

## Where the errors are

`rx_model train --errors FILE` lists each decision in CHECK that differs from the symbol sent. On the parameter file of that run every wrong decision of every seed is the same one: sub-ADC 3, level 3 sent, level 2 decided, x = 5 (code 10), z = 2045, with c_main 409 and c_pre, c_post, h and c_dc all 0. The seeds give 9, 11, 0, 11, 12, 12, 16 and 0 such symbols, each counted three times by the checker. They are spread from symbol 24,707 to 258,387 with no cluster after the checker's sync. The `--trace` rows show the peaking code, trims and taps unchanged from LOCK to the end of every run, so the errors are not a transient of training, a trim step or the checker.

With seed alder, sub-ADC 3 read level 3 at x = 7 for 15,006 symbols in CHECK and at x = 5 for 9. Those 9 had noiseless held values of 85.6 to 87.9 mV and comparator inputs of 73.7 to 76.4 mV with the noise, against its threshold 11 at 73.31 mV. No level 2 symbol of any sub-ADC read x = 5.

## Cause

The acquisition sets c_main to 2048 × 2032 / Σ|x|, which puts the slicer between the inner and outer levels (z = ±2048) at the mean |x|. At ff_hot every symbol of a level reads one code (x = ±3 and ±7, design note "Model: identical seeds and a zero residual at ff_hot"), so the mean |x| is 5, itself a code. The slicer lies at x = 5.007 with c_main 409 and at x = 4.995 with 410. With 409 an outer symbol that slips to code 10 is decided as inner, and with 410 (seeds cherry and willow) an inner symbol that rises to code 10 would be decided as outer, which none did in these runs. The sign-sign vote on c_main cannot move it, because outer symbols at x = 7 vote it down and inner symbols at x = 3 vote it up for any c_main from 342 to 438, so c_main keeps the value that the acquisition's rounding gave.

The budget took each opening as the lowest z of the level above less the highest z of the level below. At the codes of alder, 4.75 σ takes level 3 down to x = 5 (z = 2045) and level 2 up to x = 3 (z = 1227), a 20 mV eye, but that eye lies wholly under the slicer at 2048. The simulation decides at the slicer, so the budget missed a term that the simulation has.

## Fix

`peak_distortion` now takes each opening about the logic's slicer (z of −2048, 0 and 2048), as twice the distance from the slicer to the nearer of the two levels' worst values. It equals the eye's opening when the slicer lies at the eye's centre and is negative when a level's worst value lies past the slicer. The opening between the levels is kept beside it, `rx_model margin` prints it as a progress line, and the terms gain `pd_slicer_mv`, what the slicer's distance from the eye's centre takes, so the terms still add up to `open_mv`. The unit tests check the slicers against the logic's own decisions, give an eye of x = 3 and 7 at c_main 409 and 410 with the known answers (20 mV between the levels, −0.147 and +0.098 mV about the slicer), and move the middle eye by c_dc of +300 and −300 so that each side is the nearer one in turn.

The model bench, before on revision d04a2d4 and after on this change (`signoff sim signoff/seaglass_rx.toml model --corner C`, model on the schematic's block runs):

| row | ff_hot before | ff_hot after | tt before | tt after |
|---|---|---|---|---|
| pd_margin (mV) | 20.00 | −0.15 | 20.00 | 19.88 |
| pd_margin_wire2 (mV) | 20.00 | −0.89 | 20.00 | 19.77 |
| pd_margin_close_q | 5.09 | 0.00 | 6.12 | 6.12 |
| pd_margin_close_q, wire = 2 | 4.82 | 0.00 | 5.96 | 5.96 |
| offset_after, offset_after_typical (mV) | 1.155e-14 | 1.155e-14 | 1.029 | 1.029 |
| gain_mismatch, gain_mismatch_stretch (%) | 3.331e-14 | 3.331e-14 | 1.177 | 1.177 |
| convergence (symbols) | 22,704 | 22,704 | 28,848 | 28,848 |
| pulse_isi | 0.0609 | 0.0609 | 0.044 | 0.044 |
| pulse_peak (mV) | 102.344 | 102.344 | 109.708 | 109.708 |
| trim_wander_codes | 0 | 0 | 0.9345 | 0.9345 |

Only the budget's figures moved. At ff_hot the worst eye is now alder's, sub-ADC 2 at −0.1 UI, levels 0 and 1, and sub-ADC 3 at +0.1 UI is closed even without noise, hence a Q of 0. At the codes of cherry (c_main 410) the budget gives −0.10 mV, because there level 2 of sub-ADCs 0 and 1 reaches code 10 within 4.75 σ. With wire = 2 c_main is 406 to 408, and seven of the eight seeds made 1 to 3 such errors in training, again all at sub-ADC 3 and level 3.

At tt the worst eye holds one code (x = 5 and 7 about the slicer at x = 6.006 with c_main 341), which now reads 19.88 mV in place of 20.00. An eye of one code meets 20 mV only when the slicer lies exactly midway between its codes, so a margin that sits at one code, as at tt and ss_hot, now misses by a fraction of a millivolt. ss_hot, ss_cold and ff_cold were not run again.

## What would remove the errors

The model's part is fixed, in that the margin now reads closed where the checker counts errors. The receiver itself still makes them, because at ff_hot only one code lies between the inner and outer levels. The front end gives outer levels near ±86 mV at the T/H output, where the ladder steps about 25 mV at the T/H output (22.2 mV at the comparator at gain code 64, sub-ADC gain 0.895), and the gain trims span only 18.3 to 26.1 mV a step at the comparator. A change in the logic alone (how c_main is rounded, or where the slicer lies) only chooses which level's slip of one code becomes an error. The eye needs about two more codes at ff_hot, from a larger swing out of rx_ctle and rx_cml_buffer there or a smaller ladder full scale, so that no level comes within 4.75 σ of the code on the slicer.
