# Margin scan against the wire factor

Every figure below comes from the schematic (leaf netlists from xschem, no layout) with the estimated wire loads of the Seaglass-rx architecture, section "Stated loads and variation".
The wire factor scales the T/H output's load to its 15 comparators (6 fF x cfac x wire a side) and the clock buffer outputs (8 fF x cfac x wire a phase), and the benches that draw mismatch use the named seed alder.
A figure that a row of the specification holds is given with that row and its limit, and the other figures are those that the benches printed.

The values were made by:

- `signoff sim signoff/seaglass_rx.toml lane sndr model track_hold comparator clock_buffer sub_adc --corner ss_hot,ff_hot --at wire=1,1.5,2,3 --out build/margin_scan/sim`

They were read from `build/margin_scan/sim/spec/values.csv`, `build/margin_scan/printed.txt`.
This page was written by `doc/tools/margin_scan.tcl` from those files, in a tree at revision 494cd8e.

## ss_hot

| figure | unit | wire 1 | wire 1.5 | wire 2 | wire 3 | rows and limits | from |
|---|---|---|---|---|---|---|---|
| lane.errors | bits | 0 | 6 | 0 | 3 | prbs_typical at most 0, prbs_corners at most 0, prbs_wire2 at most 0 | schematic, lane bench |
| lane.bits | bits | 320 | 320 | 320 | 320 | prbs_typical_bits at least 254, prbs_corners_bits at least 254 | schematic, lane bench |
| lane.eye_min_mv | mV | 36.05 | 34.98 | 34.44 | 28.7 | eye_th at least 40, eye_th_wire2 at least 40 | schematic, lane bench |
| lane.energy_pj_per_bit | pJ/bit | 0.5706 | 0.5745 | 0.5782 | 0.5855 | energy at most 0.9, energy_stretch at most 0.6 | schematic, lane bench |
| sndr.sndr_db | dB | 22.78 | 22.79 | 21.66 | 21.47 | sndr at least 20, sndr_wire2 at least 20 | schematic, sndr bench |
| model.offset_residual_mv | mV | 0.7754 | 0.7531 | 1.604 | 0.2468 | offset_after at most 4 | model on the schematic |
| model.gain_mismatch_pct | % | 0.8056 | 0.236 | 0.8403 | 0.4641 | gain_mismatch at most 2, gain_mismatch_stretch at most 1 | model on the schematic |
| model.converge_symbols | symbols | 28848 | 28848 | 28848 | 26800 | convergence at most 65536 | model on the schematic |
| model.pd_margin_mv | mV | 20 | 20 | 1.81 | 20 | pd_margin at least 20, pd_margin_wire2 at least 20 | model on the schematic |
| lane.eye_error_pct | % | 27.63 | 29.24 | 29.08 | 67.57 | model_eye_agreement at most 20 | schematic, lane bench |
| lane.margin_error_pct | % | 27.63 | 29.24 | 33.16 | 67.57 | model_budget_agreement at most 20 | schematic, lane bench |
| comparator.hold_ok |  | 1 | 1 | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| lane.ripple_mvpp |  | 28.98 | 28.97 | 28.98 | 29.01 |  | schematic, lane bench |
| lane.errors_capture_early |  | 0 | 6 | 0 | 3 |  | schematic, lane bench |
| lane.errors_capture_late |  | 0 | 6 | 0 | 3 |  | schematic, lane bench |
| lane.bits_capture_early |  | 320 | 320 | 320 | 320 |  | schematic, lane bench |
| lane.bits_capture_late |  | 320 | 320 | 320 | 320 |  | schematic, lane bench |
| lane.peaking_code |  | 2 | 2 | 2 | 3 |  | schematic, lane bench |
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
| sub_adc.sub_adc_gain |  | 1.0122 | 1.0117 | 1.0104 | 1.0146 |  | schematic, sub_adc bench |
| sub_adc.sub_adc_offset_mv | mV | 0 | 0 | 0 | 0.54 |  | schematic, sub_adc bench |
| sub_adc.sub_adc_inl_mv | mV | 0.04 | 0.05 | 0.05 | 2.67 |  | schematic, sub_adc bench |
| sub_adc.kick_diff_mv | mV | 4.906 | 4.768 | 4.56 | 4.023 |  | schematic, sub_adc bench |
| sub_adc.kick_common_mv | mV | 50.948 | 51.691 | 53.461 | 55.621 |  | schematic, sub_adc bench |
| track_hold.track_bw_ghz | GHz | 12.537 | 12.319 | 12.109 | 11.71 |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 205.02 | 208.63 | 212.25 | 219.47 |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | -2.7989e-10 | 1.3146e-09 | 2.5042e-09 | -2.1741e-09 |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -3.2781 | -3.249 | -3.2199 | -3.1617 |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | 1.2767 | 1.2803 | 1.2834 | 1.288 |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.0056 | 0.0056 | 0.0055 | 0.0054 |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0 | 0 | 0 | 0 |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 16.609 | 18.767 | 20.933 | 25.282 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 16.097 | 18.426 | 20.739 | 25.338 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 40.01 | 39.498 | 39.002 | 38.034 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 47.061 | 46.634 | 46.217 | 45.407 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 42.398 | 44.078 | 45.759 | 49.121 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 3.5473 | 6.2188 | 8.8667 | 14.138 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 266.55 | 285.76 | 305 | 343.55 |  | schematic, clock_buffer bench |

## ff_hot

| figure | unit | wire 1 | wire 1.5 | wire 2 | wire 3 | rows and limits | from |
|---|---|---|---|---|---|---|---|
| lane.errors | bits | 0 | 0 | 0 | 6 | prbs_typical at most 0, prbs_corners at most 0, prbs_wire2 at most 0 | schematic, lane bench |
| lane.bits | bits | 320 | 320 | 320 | 320 | prbs_typical_bits at least 254, prbs_corners_bits at least 254 | schematic, lane bench |
| lane.eye_min_mv | mV | 43.41 | 43.46 | 43.5 | 40.73 | eye_th at least 40, eye_th_wire2 at least 40 | schematic, lane bench |
| lane.energy_pj_per_bit | pJ/bit | 0.7835 | 0.7862 | 0.7901 | 0.7961 | energy at most 0.9, energy_stretch at most 0.6 | schematic, lane bench |
| sndr.sndr_db | dB | 21.46 | 21.46 | 21.46 | 20.78 | sndr at least 20, sndr_wire2 at least 20 | schematic, sndr bench |
| model.offset_residual_mv | mV | 1.448 | 1.209 | 0.7217 | 1.178 | offset_after at most 4 | model on the schematic |
| model.gain_mismatch_pct | % | 0.4943 | 0.5788 | 0.3614 | 0.5 | gain_mismatch at most 2, gain_mismatch_stretch at most 1 | model on the schematic |
| model.converge_symbols | symbols | 28848 | 28848 | 30896 | 28848 | convergence at most 65536 | model on the schematic |
| model.pd_margin_mv | mV | 20 | 18.07 | 20 | 20 | pd_margin at least 20, pd_margin_wire2 at least 20 | model on the schematic |
| lane.eye_error_pct | % | 21.35 | 21.08 | 17.99 | 27.73 | model_eye_agreement at most 20 | schematic, lane bench |
| lane.margin_error_pct | % | 21.35 | 20.18 | 17.98 | 27.73 | model_budget_agreement at most 20 | schematic, lane bench |
| comparator.hold_ok |  | 1 | 1 | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| lane.ripple_mvpp |  | 29.52 | 29.53 | 29.58 | 29.76 |  | schematic, lane bench |
| lane.errors_capture_early |  | 0 | 0 | 0 | 6 |  | schematic, lane bench |
| lane.errors_capture_late |  | 0 | 0 | 0 | 6 |  | schematic, lane bench |
| lane.bits_capture_early |  | 320 | 320 | 320 | 320 |  | schematic, lane bench |
| lane.bits_capture_late |  | 320 | 320 | 320 | 320 |  | schematic, lane bench |
| lane.peaking_code |  | 3 | 3 | 3 | 3 |  | schematic, lane bench |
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
| sub_adc.sub_adc_gain |  | run failed | run failed | run failed | run failed |  | schematic, sub_adc bench |
| sub_adc.sub_adc_offset_mv | mV | run failed | run failed | run failed | run failed |  | schematic, sub_adc bench |
| sub_adc.sub_adc_inl_mv | mV | run failed | run failed | run failed | run failed |  | schematic, sub_adc bench |
| sub_adc.kick_diff_mv | mV | run failed | run failed | run failed | run failed |  | schematic, sub_adc bench |
| sub_adc.kick_common_mv | mV | run failed | run failed | run failed | run failed |  | schematic, sub_adc bench |
| track_hold.track_bw_ghz | GHz | 11.813 | 11.692 | 11.573 | 11.342 |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 257.71 | 260.39 | 263.06 | 268.41 |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | -2.0359e-09 | -2.0193e-09 | 1.9004e-09 | -2.7034e-09 |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -5.9138 | -5.8938 | -5.8735 | -5.8317 |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | 1.14 | 1.1439 | 1.1478 | 1.1559 |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.0095 | 0.0095 | 0.0095 | 0.0094 |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0 | 0 | 0 | 0 |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 11.451 | 12.322 | 13.197 | 14.958 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 10.706 | 11.755 | 12.803 | 14.896 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 17.234 | 16.931 | 16.642 | 16.093 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 24.686 | 24.546 | 24.411 | 24.155 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 17.667 | 18.348 | 19.029 | 20.392 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 1.3784 | 0.54256 | 0.9108 | 3.0029 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 278.7 | 294.37 | 310.07 | 341.57 |  | schematic, clock_buffer bench |

## Failed runs

| bench | corner | wire | message |
|---|---|---|---|
| sub_adc | ff_hot | 1 | the command of bench sub_adc exited with 1: sub_adc: lane: comparator 1 never changed; see build/margin_scan/sim/spec/sub_adc/ff_hot_wire_1.0/command.log |
| sub_adc | ff_hot | 1.5 | the command of bench sub_adc exited with 1: sub_adc: lane: comparator 1 never changed; see build/margin_scan/sim/spec/sub_adc/ff_hot_wire_1.5/command.log |
| sub_adc | ff_hot | 2 | the command of bench sub_adc exited with 1: sub_adc: lane: comparator 1 never changed; see build/margin_scan/sim/spec/sub_adc/ff_hot_wire_2.0/command.log |
| sub_adc | ff_hot | 3 | the command of bench sub_adc exited with 1: sub_adc: lane: comparator 1 never changed; see build/margin_scan/sim/spec/sub_adc/ff_hot_wire_3.0/command.log |
