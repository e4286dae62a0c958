# Logic: peaking score masked by quantisation

The peaking search scored each code by the sum of |e| over 1,024 symbols with the main tap only. With 4-bit sub-ADCs, a comparator noise of about 1.5 mV against a 20 mV LSB and comparator thresholds up to 25 mV off their taps, a level whose residual ISI is under an LSB reads mostly one code, so its error is set by where that code lies and not by the ISI. The logic bench's peak_low case (front end 0.85 times as strong) picked code 1 where the model's smallest equalised error is at code 3, and the lane at ss_hot ran at code 1 where the pulse bench's smallest residual ISI is at code 2.

A sum of squared errors was tried first, on the assumption that quantisation adds LSB²/12 independently of the ISI. It does not hold without noise: over 144 model runs (six parameter files of the CI run, front-end gains of 0.75 to 1.3 and two noise seeds) the squared error missed the reference code in 58 runs against 70 for |e|, and even an ideal uniform quantiser on the model's own held values ranked tt and ff_hot wrong.

The score now adds, for each symbol, the change of its coarse error (floor(e / 64)) since the last symbol of the same sub-ADC and decision, and the sequencer sweeps all four offset trims over one LSB while it scores, so the expected change between two codes equals the change between the held values. The window is 128 words. Over the same 144 runs it missed the reference in 3, with a largest regret of 0.37 against 1.52 for |e|, and on the peak_low setting it picked code 3 in 35 of 36 runs (12 noise seeds and 3 PRBS seeds) against 0 of 36. SEARCH is 4,096 symbols longer, and the logic grew from 43,023 to 44,447 cells in Yosys.

On the CI run's parameter files the search now picks the code of the smallest residual ISI at all five corners: code 1 at tt and ff_cold, 2 at ss_hot, 0 at ss_cold and 3 at ff_hot. At ff_hot the model's PRBS check counts more errors at code 3 (195 in 181,888 bits) than at code 2 (39 in 214,656 bits), because with comparator thresholds this scattered the errors follow which comparator lies at each decision boundary more than the ISI.
