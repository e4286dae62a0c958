# Logic: correction loop idle after acquisition

In the model's training at tt no offset or gain trim moved after the decision-free acquisition. The correction votes of each sub-ADC are summed over the adaptation window of 256 symbols, which holds only 64 samples of that sub-ADC, and a step needs the sum past D = 32, that is 75 % of the votes net in one direction. A residual offset of a few millivolts never reaches that, so the trims keep their acquired values, and the row figures (offset residual and gain mismatch) come from the acquisition alone. A threshold of D = 8 made the gain codes random-walk instead.

Each sub-ADC's votes are now summed over four windows (256 of its own samples) in both the RTL and the model's copy, and the trims step at the end of every fourth window, with D = 32 still holding off the dither. On the synthetic tt parameter file the offset residual after training fell from 1.42 mV to 0.31 mV, and the logic bench's cases with offsets of +30 and -30 mV and gain errors of ±10 %, which had missed the 2 % gain row at 2.33 % and 2.38 %, pass.
