# Model: identical seeds and a zero residual at ff_hot

At ff_hot the model bench printed the same `converge_symbols` (22,704), `offset_residual_mv` (about 1e-14) and `gain_mismatch_pct` (about 3e-14) for all eight noise seeds, while the other corners differ from seed to seed. The cause is neither the training nor the parameter file. It lies in the row's own fit meeting a front end whose levels sit well inside the codes.

The fit takes each sub-ADC's mean output at each level, noiseless, over the 127 symbols of the PRBS7 period, with the trained trims. At ff_hot, with the parameter file of `signoff sim signoff/seaglass_rx.toml model --corner ff_hot` and the codes of seed alder, the comparator inputs of one level span only 4 to 5 mV (outer levels near ±80 mV, inner near ±30 mV), and each level lies 1.5 to 22 mV from the nearest threshold of every sub-ADC. Every symbol of a level therefore reads the same code in all four sub-ADCs (codes 4, 6, 9 and 11), so the four fitted lines are the same line, and the residuals are rounding errors.

The seeds differ in their trims (gain codes 62, 62, 69, 62 with alder and 63, 63, 68, 63 with birch), but none of these moves a symbol across a threshold, so the fit cannot tell them apart. The fit through the 15 thresholds gives 4.06 % and 1.37 mV with alder. The lock word count is the same for every seed because the codes that the lock rule watches follow the same deterministic votes when no level comes near a threshold.

The same holds in part at tt. There each level spans about 7 mV, and in the fit at seed poplar only two symbols of one level read a code other than their neighbours'. The row's gain figure then moves in steps when one symbol crosses a threshold, up to 1.7 % for one gain code, and it is flat over several gain codes in between.

No file was changed for this. The row's figure at ff_hot is a true statement about the outputs for the lane's signal, and it is not evidence that the gains are matched. The note "Logic: gain step's share of its window" gives the gain study.
