# Model: pd_margin at tt falls under 20 mV over eight noise seeds

The model bench now trains the logic's bit-true copy with eight named noise seeds and runs the peak-distortion budget at every seed's codes. In `signoff sim signoff/seaglass_rx.toml model --corner tt` (model fed by the schematic's block runs, mismatch seed alder) the worst margin is 18.66 mV, against the 20 mV that pd_margin must hold, where the lane's seed alder alone gives 26.81 mV.

Two seeds fall under the limit. Seed linden's peaking search keeps code 1 (sampling at 708 ps) where the other seven keep code 2 (718 ps), and its codes give 18.66 mV at sub-ADC 1, with an eye that first closes at Q = 8.34. Seed willow keeps code 2 but its trims and taps give 19.58 mV at sub-ADC 1 at +0.1 UI, against 26.81 to 27.37 mV for the other six seeds at code 2. The noiseless raw eye of `rx_model phase` on the same parameter file is 48.50 mV at code 1 and 55.97 mV at code 2, so the search's scores of the two codes lie close enough at tt for the noise to decide between them.

No fix is made here, because the peaking search and the correction loops are the logic's. At tt with wire = 2 every seed keeps code 2 and the worst margin is 27.37 mV, with the eye closing at Q = 8.79.
