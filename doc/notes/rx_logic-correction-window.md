# Logic: correction loop idle after acquisition

In the model's training at tt no offset or gain trim moved after the decision-free acquisition. The correction votes of each sub-ADC are summed over the adaptation window of 256 symbols, which holds only 64 samples of that sub-ADC, and a step needs the sum past D = 32, that is 75 % of the votes net in one direction. A residual offset of a few millivolts never reaches that, so the trims keep their acquired values, and the row figures (offset residual and gain mismatch) come from the acquisition alone. A threshold of D = 8 made the gain codes random-walk instead.

This is not changed yet. Summing each sub-ADC's votes over four windows (256 of its own samples) would let the loop act on errors of a fraction of an LSB and keep D = 32 against the dither.
