# Model: pd_margin on the clocked equation misses at ss_cold and ff_cold

The peak-distortion budget now takes every held value from the same function as the simulation, with the gain, the transfer, the slew on the enumerated step, the offset and the memory terms (bounded like the tail), at the instant where the lane samples: the trained phase plus the clocked shift of the peaking code. It also prints the terms of the worst eye ("Receiver model", section "Terms of the worst eye"). The runs below are `signoff sim signoff/seaglass_rx.toml model --corner C` at each corner on revision e526144, one after the other, on the model fed by the schematic's block runs with mismatch seed alder, worst over the codes of eight noise seeds.

| corner | pd_margin_mv | with wire = 2 | worst eye | open without noise | Q × σ | open with noise | quantised without noise |
|---|---|---|---|---|---|---|---|
| tt | 20.00 | 20.00 | alder, sub-ADC 0, −0.1 UI, levels 1 and 2 | 58.34 | 7.21 | 44.13 | 60 |
| ss_hot | 20.00 | 20.00 | alder, sub-ADC 0, −0.1 UI, levels 2 and 3 | 39.27 | 6.54 | 26.42 | 20 |
| ss_cold | −0.08 | −0.23 | birch, sub-ADC 0, +0.1 UI, levels 2 and 3 | 24.46 | 7.71 | 9.65 | 20.78 |
| ff_hot | 20.00 | 20.00 | alder, sub-ADC 0, −0.1 UI, levels 2 and 3 | 41.50 | 7.68 | 26.26 | 40 |
| ff_cold | 8.05 | 10.38 | juniper, sub-ADC 1, +0.1 UI, levels 2 and 3 | 41.99 | 7.93 | 26.10 | 28.05 |

Openings are in mV at the T/H output after FFE and DFE, for wire = 1. Every corner that meets the row holds exactly one whole code (20 mV) in its worst eye.

## ss_cold: the late side of the cursor

At ss_cold every seed trains peaking code 1 and a phase of 722 ps, and the worst eyes all lie at +0.1 UI. There the centres of levels 2 and 3 lie 63.89 mV apart, and the enumerated cursors take 37.99 mV of it, the tail 0.42 mV and the memory bound 1.02 mV. Noise takes 2 × 7.71 mV more (σ 1.62 mV, of which 0.84 mV is jitter on the steep slope), and the quantiser leaves −0.08 mV. Removing any one clocked term gives back at most 0.55 mV of the quantised opening. The slew term alone takes 4.9 mV of the opening without noise (−4.48 mV on a full-swing step), but not a whole code.

The pulse record of code 1, read at the lane's instant, shows why. At −0.1 UI, at the phase and at +0.1 UI its cursors from −1 to +2 UI are +0.2, 120.7, −12.2 and 2.4 mV, then +1.3, 113.8, −5.1 and 2.0 mV, then +5.4, 105.6, +0.2 and 1.7 mV. The post-cursor thus moves by 12.4 mV across the ±0.1 UI window, so the DFE tap (h = −56) and c_post (7), trained at the phase, over-correct it at +0.1 UI, where a pre-cursor of 5.4 mV also appears that c_pre (−1) does not take. At −0.1 UI the same codes give 31.6 mV. With the same codes, a window placed 10 ps earlier gives 19.1 mV and one placed 5 ps earlier 6.9 mV, so the eye is barely wider than the window at any phase.

The front end must give this back: at ss_cold the pulse of code 1 at the T/H output (rx_ctle and the rx_cml_buffer's output stage, whose slew also shows in the slew term) must hold its post-cursor and pre-cursor flatter across ±0.1 UI of the sampling instant. A phase search that balances the two sides would only move the margin to about 19 mV.

## ff_cold: a code lost to noise at the top eye

At ff_cold the worst eye (juniper's codes, sub-ADC 1, +0.1 UI) is 41.99 mV wide without noise ahead of the quantiser and 26.10 mV with 7.93 mV of noise on each edge, and quantises to 28.05 mV without the noise but 8.05 mV with it. The clocked gain with the transfer's compression is 0.942 at the outer level, and the offset left after the trims of sub-ADC 1 is 1.65 mV. Removing either one gives back a whole code (28.05 mV), and removing the slew or the memory does not. The top eye's lower edge therefore lies within the noise of a threshold of sub-ADC 1, and which side of it falls on depends on the compressed outer level and on the offset that the trims leave.

Quantisation takes the code here, with the compression and the offset deciding on which side of a threshold the edge falls. The offset left is about one offset trim step, so the trims cannot be relied on to place it, and the front end must give this back. An opening of 40 mV with the noise holds one whole code wherever the thresholds fall, so the front end at ff_cold must give back about 14 mV of its 26.88 mV of enumerated cursors at +0.1 UI, or of its compression (rx_ctle and rx_cml_buffer at peaking code 1). Less compression at the outer level alone returns the code at these trims, but only by where the thresholds happen to fall.

## Against the trial in design review RR-1

The trial behind RR-1 gave 20.00 mV at ss_cold and 21.64 mV at ff_cold with the shift, gain and offset alone, and 16.35 and 12.46 mV at ss_hot and ff_hot. These runs give −0.08, 8.05, 20.00 and 20.00 mV. The trial's shift at ss_cold (−18 ps) is close to the mean shift of the clocked decks there (−18.5 ps), which `clock_delay` already carries and the lane takes off when it places its phases, while code 1's own `shift` is −0.5 ps. With that mean counted a second time, the worst margin over the four sub-ADCs at the codes of seed birch is 17.5 mV. The trial's shifts at tt, ss_hot and ff_hot (−8.5, −1.25 and −7 ps) match neither the mean (−13.5, −16.5 and −8 ps) nor the trained code's own shift in these parameter files, so it was probably made on other parameter files, which was not traced.
