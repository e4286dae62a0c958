# Lane: errors at the cold corners over eight judged words

With the deck of eight judged words, the lane errs at ss_cold and ff_cold with the codes that the logic found on the model, as it did over ten words. The runs were `signoff sim signoff/seaglass_rx.toml lane --corner ss_cold --at wire=1` and the same at ff_cold, on the schematic with seed alder.

| corner | errors / bits | early / late | eyes (mV) | isi_tap_3_mv | isi_fit_residual_mv | eye_error_pct | margin_error_pct |
|---|---|---|---|---|---|---|---|
| ss_cold | 3 / 256 | 3 / 3 | 48.1, 55.8, 34.8 | 5.53 | 5.33 | 60.05 | 45.91 |
| ff_cold | 6 / 256 | 6 / 6 | 47.6, 70.0, 42.5 | 2.70 | 5.21 | 43.78 | 45.60 |

At both corners the top eye is the smallest, and the model's eye is 44 to 60 % wider than the lane's, so the model that trained the codes does not see what closes the lane. The fitted tap at 3 UI is 5.53 mV at ss_cold, which the three-tap FFE and the one-tap DFE cannot reach. It has the size that the design review's findings on the follower slew and on the T/H reconnection (RT-2, RT-3) give for the held values at ss_cold, and the review's finding RT-6 names the model's blindness to the clocked front end. No fix was tried here. The rows prbs_corners and eye_th (34.76 mV at ss_cold against at least 40) stay missed.
