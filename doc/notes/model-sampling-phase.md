# Model: sampling phase on the edge of the eye

The first lane run with the codes found on the model closed every eye at the T/H output (-22, -9 and -27 mV) while the model gave a raw eye of 62 mV at the same peaking code. The model had chosen the sampling time with the largest raw eye, which at that code lay 30 ps before the pulse peak, on the steep rise of the cursor: 20 ps earlier the same pulse gave -89 mV. The lane's T/H closes a few picoseconds away from the pulse deck's instant (its clock buffers see the rail ripple and their own mismatch), which was enough to lose the eye.

The model now scores each sampling time by the worst raw eye at that time and 0.1 UI either side, as the peak-distortion margin is judged. On the same parameter file the chosen time moved from 660 ps to 722 ps and the scored eye from 62 mV to 39 mV. With the final CTLE the next tt lane gave an eye of 44.9 mV, 18.9 % from the model's.
