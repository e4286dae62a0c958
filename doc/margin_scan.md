# Margin scan against the wire factor

Every figure below comes from the schematic (leaf netlists from xschem, no layout) with the estimated wire loads of the Seaglass-rx architecture, section "Stated loads and variation".
The wire factor scales the T/H output's load to its 15 comparators (6 fF x cfac x wire a side) and the clock buffer outputs (8 fF x cfac x wire a phase), and the benches that draw mismatch use the named seed alder.
A figure that a row of the specification holds is given with that row and its limit, and the other figures are those that the benches printed.

The values were made by:

- `signoff sim signoff/seaglass_rx.toml lane sndr model track_hold comparator clock_buffer sub_adc --corner ss_hot,ff_hot --at wire=1,1.5,2,3 --out build/margin_scan/sim`

They were read from `build/margin_scan/sim/spec/values.csv`, `build/margin_scan/printed.txt`.
This page was written by `doc/tools/margin_scan.tcl` from those files, in a tree at revision 7ddced8.

## ss_hot

| figure | unit | wire 1 | wire 1.5 | wire 2 | wire 3 | rows and limits | from |
|---|---|---|---|---|---|---|---|
| lane.errors | bits | 0 | 0 | 0 | 0 | prbs_typical at most 0, prbs_corners at most 0, prbs_wire2 at most 0 | schematic, lane bench |
| lane.bits | bits | 256 | 256 | 256 | 256 | prbs_typical_bits at least 254, prbs_corners_bits at least 254 | schematic, lane bench |
| lane.eye_min_mv | mV | 44.75 | 44.83 | 44.92 | 45.03 | eye_th at least 40, eye_th_wire2 at least 40 | schematic, lane bench |
| lane.energy_pj_per_bit | pJ/bit | 0.8028 | 0.8063 | 0.8102 | 0.8179 | energy at most 0.9, energy_stretch at most 0.6 | schematic, lane bench |
| sndr.sndr_db | dB | 22.82 | 21.69 | 21.5 | 22.17 | sndr at least 20, sndr_wire2 at least 20 | schematic, sndr bench |
| model.offset_residual_mv | mV | 1.06 | 0.4315 | 0.5136 | 0.4064 | offset_after at most 4, offset_after_typical at most 4 | model on the schematic |
| model.gain_mismatch_pct | % | 2.095 | 0.6951 | 0.5357 | 0.6421 | gain_mismatch at most 2, gain_mismatch_stretch at most 1 | model on the schematic |
| model.converge_symbols | symbols | 28848 | 28848 | 28848 | 26800 | convergence at most 65536 | model on the schematic |
| model.pd_margin_mv | mV | 0 | 0 | 20 | 0 | pd_margin at least 20, pd_margin_wire2 at least 20 | model on the schematic |
| lane.eye_error_pct | % | 5.01 | 4.89 | 5.41 | 5.49 | model_eye_agreement at most 20 | schematic, lane bench |
| lane.margin_error_pct | % | 5.01 | 4.89 | 5.41 | 5.49 | model_budget_agreement at most 20 | schematic, lane bench |
| comparator.hold_ok |  | 1 | 1 | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| sub_adc.kick_diff_mv | mV | 2.674 | 3.058 | 3.504 | 4.076 | hold_kick at most 2 | schematic, sub_adc bench |
| lane.isi_tap_3_mv | mV | -0.09 | -0.09 | -0.09 | -0.08 | isi_tap_3 at most 1 | schematic, lane bench |
| track_hold.track_bw_ghz | GHz | 13.998 | 13.829 | 13.662 | 13.333 | track_bandwidth at least 12 | schematic, track_hold bench |
| model.isi_sum |  | 0.0647 | 0.0652 | 0.0656 | 0.0665 | pulse_isi at most 0.12 | model on the schematic |
| model.peak_mv | mV | 95.172 | 95.273 | 95.369 | 95.545 | pulse_peak at most 150 | model on the schematic |
| lane.ripple_mvpp |  | 28.92 | 28.91 | 28.91 | 28.91 |  | schematic, lane bench |
| lane.errors_capture_early |  | 0 | 0 | 0 | 0 |  | schematic, lane bench |
| lane.errors_capture_late |  | 0 | 0 | 0 | 0 |  | schematic, lane bench |
| lane.bits_capture_early |  | 256 | 256 | 256 | 256 |  | schematic, lane bench |
| lane.bits_capture_late |  | 256 | 256 | 256 | 256 |  | schematic, lane bench |
| lane.peaking_code |  | 2 | 2 | 2 | 2 |  | schematic, lane bench |
| lane.isi_tap_m1_mv | mV | 1.45 | 1.3 | 1.49 | 1.54 |  | schematic, lane bench |
| lane.isi_tap_0_mv | mV | 87.13 | 87.87 | 87.91 | 88.58 |  | schematic, lane bench |
| lane.isi_tap_1_mv | mV | -1.99 | -2.26 | -2.09 | -2.18 |  | schematic, lane bench |
| lane.isi_tap_2_mv | mV | 0.9 | 0.92 | 0.92 | 0.93 |  | schematic, lane bench |
| lane.isi_tap_4_mv | mV | -0.02 | -0.02 | -0.01 | -0.01 |  | schematic, lane bench |
| lane.isi_fit_residual_mv | mV | 2.67 | 2.7 | 2.7 | 2.73 |  | schematic, lane bench |
| lane.cpu_minutes |  | 16.08 | 15.7 | 15.68 | 15.66 |  | schematic, lane bench |
| sndr.cpu_minutes |  | 10.17 | 10.11 | 10.22 | 9.93 |  | schematic, sndr bench |
| model.trim_wander_codes |  | 1.791 | 1.889 | 1.633 | 1.633 |  | model on the schematic |
| model.pd_margin_close_q |  | 4.71 | 4.73 | 5.02 | 4.01 |  | model on the schematic |
| model.cpu_minutes |  | 4.76 | 4.71 | 4.81 | 4.63 |  | model on the schematic |
| comparator.decision_ps | ps | 45.543 | 45.452 | 45.378 | 45.255 |  | schematic, comparator bench |
| comparator.outp_high_v | V | 0.57136 | 0.57389 | 0.57594 | 0.57915 |  | schematic, comparator bench |
| comparator.outp_low_v | V | 0.019941 | 0.019422 | 0.019 | 0.01833 |  | schematic, comparator bench |
| comparator.energy_fj | fJ | 43.141 | 43.162 | 43.182 | 43.215 |  | schematic, comparator bench |
| comparator.kick_diff_mv | mV | 14.787 | 14.527 | 14.273 | 13.788 |  | schematic, comparator bench |
| comparator.kick_cm_mv | mV | 205.09 | 196.13 | 187.81 | 172.87 |  | schematic, comparator bench |
| comparator.kick_diff_end_mv | mV | 3.7668 | 3.7596 | 3.7228 | 3.6401 |  | schematic, comparator bench |
| comparator.kick_cm_end_mv | mV | 3.5273 | 3.5749 | 3.6825 | 3.992 |  | schematic, comparator bench |
| comparator.cin_ff | fF | 17.07 | 17.151 | 17.233 | 17.395 |  | schematic, comparator bench |
| comparator.cref_ff | fF | 6.5928 | 6.7369 | 6.8793 | 7.1591 |  | schematic, comparator bench |
| comparator.cclk_ff | fF | 4.0486 | 4.0484 | 4.0483 | 4.048 |  | schematic, comparator bench |
| sub_adc.kick_common_mv | mV | 65.044 | 64.037 | 63.092 | 58.678 |  | schematic, sub_adc bench |
| sub_adc.latch_ps | ps | 75.6 | 74.9 | 74.2 | 72.7 |  | schematic, sub_adc bench |
| sub_adc.reset_ps | ps | 116.8 | 116.7 | 116.5 | 116.3 |  | schematic, sub_adc bench |
| sub_adc.cpu_minutes |  | 1.21 | 1.23 | 1.2 | 1.21 |  | schematic, sub_adc bench |
| track_hold.buffer_bw_ghz | GHz | 16.078 | 15.908 | 15.745 | 15.427 |  | schematic, track_hold bench |
| track_hold.switch_bw_ghz | GHz | 28.727 | 28.362 | 28.008 | 27.331 |  | schematic, track_hold bench |
| track_hold.buffer_delay_ps | ps | 8.6636 | 8.8255 | 8.9873 | 9.3108 |  | schematic, track_hold bench |
| track_hold.switch_delay_ps | ps | 5.6155 | 5.6861 | 5.7568 | 5.8981 |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 400.13 | 405.03 | 409.92 | 419.72 |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | 8.8021e-07 | 4.1291e-07 | 6.0009e-07 | 1.1535e-05 |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -5.1898 | -7.3354 | -8.9132 | -9.9872 |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | -3.3254 | -3.1686 | -3.0019 | -2.7733 |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 1.4018 | 2.0137 | 2.5385 | 3.3577 |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 1.4964 | 1.5184 | 1.5411 | 1.5854 |  | schematic, track_hold bench |
| track_hold.buffer_settle_mv | mV | 0.9131 | 0.9403 | 0.9707 | 1.0115 |  | schematic, track_hold bench |
| track_hold.full_scale_mv | mV | 219.4 | 219.71 | 220.06 | 220.61 |  | schematic, track_hold bench |
| track_hold.reset_residual_mv | mV | 0.59563 | 0.75895 | 0.96473 | 1.5516 |  | schematic, track_hold bench |
| track_hold.ck_delay_ps | ps | 36.89 | 38.613 | 40.318 | 43.69 |  | schematic, track_hold bench |
| track_hold.ck_fall_ps | ps | 23.654 | 26.071 | 28.491 | 33.29 |  | schematic, track_hold bench |
| track_hold.reset_clock_ps | ps | 153.29 | 154.86 | 156.42 | 159.57 |  | schematic, track_hold bench |
| track_hold.reset_start_ps | ps | 174.44 | 177.11 | 179.74 | 184.93 |  | schematic, track_hold bench |
| track_hold.reset_end_ps | ps | 282.81 | 284.35 | 285.9 | 288.82 |  | schematic, track_hold bench |
| track_hold.track_start_ps | ps | 278.26 | 279.82 | 281.38 | 284.52 |  | schematic, track_hold bench |
| track_hold.reset_overlap_ps | ps | 4.544 | 4.526 | 4.518 | 4.3 |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 21.957 | 24.145 | 26.333 | 30.71 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 21.091 | 23.439 | 25.772 | 30.405 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 34.603 | 34.092 | 33.595 | 32.624 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 43.912 | 43.5 | 43.096 | 42.301 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 42.398 | 44.079 | 45.76 | 49.121 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 4.014 | 6.7134 | 9.3835 | 14.685 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 294.03 | 313.23 | 332.47 | 370.94 |  | schematic, clock_buffer bench |

## ff_hot

| figure | unit | wire 1 | wire 1.5 | wire 2 | wire 3 | rows and limits | from |
|---|---|---|---|---|---|---|---|
| lane.errors | bits | 0 | 0 | 0 | 0 | prbs_typical at most 0, prbs_corners at most 0, prbs_wire2 at most 0 | schematic, lane bench |
| lane.bits | bits | 256 | 256 | 256 | 256 | prbs_typical_bits at least 254, prbs_corners_bits at least 254 | schematic, lane bench |
| lane.eye_min_mv | mV | 49.06 | 49.37 | 49.5 | 50.12 | eye_th at least 40, eye_th_wire2 at least 40 | schematic, lane bench |
| lane.energy_pj_per_bit | pJ/bit | 1.0755 | 1.0796 | 1.0836 | 1.092 | energy at most 0.9, energy_stretch at most 0.6 | schematic, lane bench |
| sndr.sndr_db | dB | 20.25 | 20.25 | 20.6 | 19.51 | sndr at least 20, sndr_wire2 at least 20 | schematic, sndr bench |
| model.offset_residual_mv | mV | 1.155e-14 | 4.441e-15 | 4.441e-15 | 1.421e-14 | offset_after at most 4, offset_after_typical at most 4 | model on the schematic |
| model.gain_mismatch_pct | % | 3.331e-14 | 2.22e-14 | 0 | 2.22e-14 | gain_mismatch at most 2, gain_mismatch_stretch at most 1 | model on the schematic |
| model.converge_symbols | symbols | 22704 | 22704 | 22704 | 22704 | convergence at most 65536 | model on the schematic |
| model.pd_margin_mv | mV | 0 | 0 | 0 | 0 | pd_margin at least 20, pd_margin_wire2 at least 20 | model on the schematic |
| lane.eye_error_pct | % | 2.85 | 2.7 | 2.91 | 2.66 | model_eye_agreement at most 20 | schematic, lane bench |
| lane.margin_error_pct | % | 2.85 | 2.7 | 2.91 | 2.66 | model_budget_agreement at most 20 | schematic, lane bench |
| comparator.hold_ok |  | 1 | 1 | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| sub_adc.kick_diff_mv | mV | 33.762 | 34.248 | 34.714 | 35.286 | hold_kick at most 2 | schematic, sub_adc bench |
| lane.isi_tap_3_mv | mV | 0.05 | 0.06 | 0.06 | 0.07 | isi_tap_3 at most 1 | schematic, lane bench |
| track_hold.track_bw_ghz | GHz | 15.338 | 15.214 | 15.09 | 14.849 | track_bandwidth at least 12 | schematic, track_hold bench |
| model.isi_sum |  | 0.0609 | 0.0604 | 0.06 | 0.0591 | pulse_isi at most 0.12 | model on the schematic |
| model.peak_mv | mV | 102.34 | 102.34 | 102.34 | 102.33 | pulse_peak at most 150 | model on the schematic |
| lane.ripple_mvpp |  | 29.55 | 29.47 | 29.47 | 29.46 |  | schematic, lane bench |
| lane.errors_capture_early |  | 0 | 0 | 0 | 0 |  | schematic, lane bench |
| lane.errors_capture_late |  | 0 | 0 | 0 | 0 |  | schematic, lane bench |
| lane.bits_capture_early |  | 256 | 256 | 256 | 256 |  | schematic, lane bench |
| lane.bits_capture_late |  | 256 | 256 | 256 | 256 |  | schematic, lane bench |
| lane.peaking_code |  | 2 | 2 | 2 | 2 |  | schematic, lane bench |
| lane.isi_tap_m1_mv | mV | 0.14 | 0.13 | 0.14 | 0.12 |  | schematic, lane bench |
| lane.isi_tap_0_mv | mV | 90.94 | 91.56 | 91.99 | 93.25 |  | schematic, lane bench |
| lane.isi_tap_1_mv | mV | 0.18 | 0.03 | 0.11 | -0.17 |  | schematic, lane bench |
| lane.isi_tap_2_mv | mV | 1.61 | 1.64 | 1.64 | 1.69 |  | schematic, lane bench |
| lane.isi_tap_4_mv | mV | 0.15 | 0.15 | 0.16 | 0.16 |  | schematic, lane bench |
| lane.isi_fit_residual_mv | mV | 2.78 | 2.81 | 2.85 | 2.93 |  | schematic, lane bench |
| lane.cpu_minutes |  | 15.72 | 15.64 | 15.82 | 15.75 |  | schematic, lane bench |
| sndr.cpu_minutes |  | 10.28 | 10.22 | 10.08 | 10.2 |  | schematic, sndr bench |
| model.trim_wander_codes |  | 0 | 0 | 0 | 0 |  | model on the schematic |
| model.pd_margin_close_q |  | 3.81 | 3.8 | 3.83 | 3.53 |  | model on the schematic |
| model.cpu_minutes |  | 4.82 | 4.86 | 4.88 | 4.87 |  | model on the schematic |
| comparator.decision_ps | ps | 32.925 | 32.846 | 32.779 | 32.659 |  | schematic, comparator bench |
| comparator.outp_high_v | V | 0.73058 | 0.73077 | 0.73095 | 0.73126 |  | schematic, comparator bench |
| comparator.outp_low_v | V | 0.00055619 | 0.00054126 | 0.00052723 | 0.00050161 |  | schematic, comparator bench |
| comparator.energy_fj | fJ | 60.708 | 60.73 | 60.751 | 60.792 |  | schematic, comparator bench |
| comparator.kick_diff_mv | mV | 38.07 | 37.727 | 37.387 | 36.728 |  | schematic, comparator bench |
| comparator.kick_cm_mv | mV | 219.5 | 212.89 | 206.6 | 194.91 |  | schematic, comparator bench |
| comparator.kick_diff_end_mv | mV | 5.2625 | 5.2047 | 5.1437 | 5.021 |  | schematic, comparator bench |
| comparator.kick_cm_end_mv | mV | 8.6182 | 8.5413 | 8.4235 | 8.1059 |  | schematic, comparator bench |
| comparator.cin_ff | fF | 18.63 | 18.686 | 18.741 | 18.852 |  | schematic, comparator bench |
| comparator.cref_ff | fF | 6.9945 | 7.0807 | 7.1666 | 7.3373 |  | schematic, comparator bench |
| comparator.cclk_ff | fF | 4.9793 | 4.9791 | 4.979 | 4.9787 |  | schematic, comparator bench |
| sub_adc.kick_common_mv | mV | 139.31 | 135.94 | 133.18 | 125.83 |  | schematic, sub_adc bench |
| sub_adc.latch_ps | ps | 50.7 | 48.1 | 47.7 | 46.9 |  | schematic, sub_adc bench |
| sub_adc.reset_ps | ps | 116.4 | 116.3 | 116.1 | 115.8 |  | schematic, sub_adc bench |
| sub_adc.cpu_minutes |  | 1.2 | 1.2 | 1.2 | 1.17 |  | schematic, sub_adc bench |
| track_hold.buffer_bw_ghz | GHz | 16.195 | 16.069 | 15.944 | 15.704 |  | schematic, track_hold bench |
| track_hold.switch_bw_ghz | GHz | 47.94 | 47.482 | 47.038 | 46.18 |  | schematic, track_hold bench |
| track_hold.buffer_delay_ps | ps | 8.7864 | 8.8832 | 8.98 | 9.1736 |  | schematic, track_hold bench |
| track_hold.switch_delay_ps | ps | 3.3723 | 3.4039 | 3.4356 | 3.4989 |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 404.7 | 408.32 | 411.95 | 419.21 |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | -1.7052e-07 | -5.6004e-08 | -2.8063e-07 | 2.6216e-07 |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | 4.9656 | 3.9306 | 2.6556 | -0.0446 |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | -6.1564 | -6.2057 | -6.2383 | -6.2306 |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.6102 | 0.8913 | 0.9875 | 1.4802 |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0.5121 | 0.5286 | 0.5371 | 0.5511 |  | schematic, track_hold bench |
| track_hold.buffer_settle_mv | mV | 0.4303 | 0.3346 | 0.2106 | 0.2554 |  | schematic, track_hold bench |
| track_hold.full_scale_mv | mV | 226.66 | 226.55 | 226.48 | 226.53 |  | schematic, track_hold bench |
| track_hold.reset_residual_mv | mV | 0.0043496 | 0.0047041 | 0.005115 | 0.0061418 |  | schematic, track_hold bench |
| track_hold.ck_delay_ps | ps | 27.789 | 28.56 | 29.351 | 30.865 |  | schematic, track_hold bench |
| track_hold.ck_fall_ps | ps | 16.065 | 17.189 | 18.265 | 20.484 |  | schematic, track_hold bench |
| track_hold.reset_clock_ps | ps | 144.74 | 145.4 | 146 | 147.25 |  | schematic, track_hold bench |
| track_hold.reset_start_ps | ps | 158.18 | 159.23 | 160.21 | 162.23 |  | schematic, track_hold bench |
| track_hold.reset_end_ps | ps | 272.77 | 273.51 | 274.01 | 275.11 |  | schematic, track_hold bench |
| track_hold.track_start_ps | ps | 269.73 | 270.38 | 270.99 | 272.23 |  | schematic, track_hold bench |
| track_hold.reset_overlap_ps | ps | 3.043 | 3.128 | 3.019 | 2.876 |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 15.632 | 16.522 | 17.409 | 19.202 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 14.598 | 15.653 | 16.708 | 18.815 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 12.614 | 12.307 | 12.012 | 11.448 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 22.678 | 22.554 | 22.432 | 22.194 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 17.669 | 18.35 | 19.031 | 20.393 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 2.1193 | 1.8931 | 2.2465 | 2.954 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 320.38 | 336.07 | 351.78 | 383.31 |  | schematic, clock_buffer bench |
