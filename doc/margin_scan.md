# Margin scan against the wire factor

Every figure below comes from the schematic (leaf netlists from xschem, no layout) with the estimated wire loads of the Seaglass-rx architecture, section "Stated loads and variation".
The wire factor scales the T/H output's load to its 15 comparators (6 fF x cfac x wire a side) and the clock buffer outputs (8 fF x cfac x wire a phase), and the benches that draw mismatch use the named seed alder.
A figure that a row of the specification holds is given with that row and its limit, and the other figures are those that the benches printed.

The values were made by:

- `signoff sim signoff/seaglass_rx.toml track_hold comparator clock_buffer --corner tt --at wire=1,2`
- `signoff sim signoff/seaglass_rx.toml track_hold comparator clock_buffer --corner ss_hot --at wire=1,2`
- `signoff sim signoff/seaglass_rx.toml track_hold comparator clock_buffer --corner ss_cold --at wire=1,2`
- `signoff sim signoff/seaglass_rx.toml track_hold comparator clock_buffer --corner ff_hot --at wire=1,2`
- `signoff sim signoff/seaglass_rx.toml track_hold comparator clock_buffer --corner ff_cold --at wire=1,2`
- `signoff sim signoff/seaglass_rx.toml sub_adc --corner ss_hot --at wire=1,2`
- `signoff sim signoff/seaglass_rx.toml clock_buffer comparator --corner ss_hot,ff_hot --at wire=1,1.5,2,3 --out build/signoff/scan_check`
- `signoff sim signoff/seaglass_rx.toml sub_adc --corner ff_hot --at wire=1,2`

They were read from `runs/blocks_tt.csv`, `runs/blocks_ss_hot.csv`, `runs/blocks_ss_cold.csv`, `runs/blocks_ff_hot.csv`, `runs/blocks_ff_cold.csv`, `runs/sub_adc_ss_hot.csv`, `runs/scan_check.csv`, `runs/blocks_tt.log`, `runs/blocks_ss_hot.log`, `runs/blocks_ss_cold.log`, `runs/blocks_ff_hot.log`, `runs/blocks_ff_cold.log`, `runs/sub_adc_ss_hot.log`, `runs/scan_check.log`, `runs/sub_adc_ff_hot.log`.

## tt

| figure | unit | wire 1 | wire 2 | rows and limits | from |
|---|---|---|---|---|---|
| comparator.hold_ok |  | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| comparator.decision_ps | ps | 36.148 | 35.95 |  | schematic, comparator bench |
| comparator.outp_high_v | V | 0.69703 | 0.69736 |  | schematic, comparator bench |
| comparator.outp_low_v | V | 0.00043291 | 0.00040451 |  | schematic, comparator bench |
| comparator.energy_fj | fJ | 45.964 | 46.019 |  | schematic, comparator bench |
| comparator.kick_diff_mv | mV | 21.985 | 21.476 |  | schematic, comparator bench |
| comparator.kick_cm_mv | mV | 217.26 | 201.16 |  | schematic, comparator bench |
| comparator.kick_diff_end_mv | mV | 1.2203 | 1.162 |  | schematic, comparator bench |
| comparator.kick_cm_end_mv | mV | 4.2945 | 4.739 |  | schematic, comparator bench |
| comparator.cin_ff | fF | 17.819 | 17.947 |  | schematic, comparator bench |
| comparator.cref_ff | fF | 5.6994 | 5.9087 |  | schematic, comparator bench |
| comparator.cclk_ff | fF | 4.4605 | 4.4603 |  | schematic, comparator bench |
| track_hold.track_bw_ghz | GHz | 13.457 | 13.074 |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 215.14 | 221.44 |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | 2.8537e-09 | 2.8338e-10 |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -4.6439 | -4.5889 |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | 1.1106 | 1.1246 |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.0013 | 0.0015 |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0 | 0 |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 12.27 | 14.855 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 12.021 | 15.017 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 24.865 | 24.091 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 32.093 | 31.668 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 25.463 | 27.465 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 0.68097 | 3.8742 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 268.3 | 303.44 |  | schematic, clock_buffer bench |

## ss_hot

| figure | unit | wire 1 | wire 1.5 | wire 2 | wire 3 | rows and limits | from |
|---|---|---|---|---|---|---|---|
| comparator.hold_ok |  | 1 | 1 | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| sub_adc.kick_diff_mv | mV | 4.906 |  | 4.56 |  | hold_kick at most 2 | schematic, sub_adc bench |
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
| track_hold.track_bw_ghz | GHz | 12.537 |  | 12.109 |  |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 205.02 |  | 212.25 |  |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | -2.7989e-10 |  | 2.5042e-09 |  |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -3.2781 |  | -3.2199 |  |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | 1.2767 |  | 1.2834 |  |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.0056 |  | 0.0055 |  |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0 |  | 0 |  |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 16.609 | 18.767 | 20.933 | 25.282 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 16.097 | 18.426 | 20.739 | 25.338 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 40.01 | 39.498 | 39.002 | 38.034 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 47.061 | 46.634 | 46.217 | 45.407 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 42.398 | 44.078 | 45.759 | 49.121 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 3.5473 | 6.2188 | 8.8667 | 14.138 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 266.55 | 285.76 | 305 | 343.55 |  | schematic, clock_buffer bench |
| sub_adc.sub_adc_gain |  | 1.0122 |  | 1.0104 |  |  | schematic, sub_adc bench |
| sub_adc.sub_adc_offset_mv | mV | 0 |  | 0 |  |  | schematic, sub_adc bench |
| sub_adc.sub_adc_inl_mv | mV | 0.04 |  | 0.05 |  |  | schematic, sub_adc bench |
| sub_adc.kick_common_mv | mV | 50.948 |  | 53.461 |  |  | schematic, sub_adc bench |

## ss_cold

| figure | unit | wire 1 | wire 2 | rows and limits | from |
|---|---|---|---|---|---|
| comparator.hold_ok |  | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| comparator.decision_ps | ps | 42.852 | 42.592 |  | schematic, comparator bench |
| comparator.outp_high_v | V | 0.63761 | 0.64001 |  | schematic, comparator bench |
| comparator.outp_low_v | V | 0.0068647 | 0.0062575 |  | schematic, comparator bench |
| comparator.energy_fj | fJ | 35.941 | 35.996 |  | schematic, comparator bench |
| comparator.kick_diff_mv | mV | 15.248 | 15.079 |  | schematic, comparator bench |
| comparator.kick_cm_mv | mV | 221.86 | 202.64 |  | schematic, comparator bench |
| comparator.kick_diff_end_mv | mV | 6.1686 | 5.6102 |  | schematic, comparator bench |
| comparator.kick_cm_end_mv | mV | 13.285 | 13.583 |  | schematic, comparator bench |
| comparator.cin_ff | fF | 16.709 | 16.861 |  | schematic, comparator bench |
| comparator.cref_ff | fF | 4.7421 | 4.999 |  | schematic, comparator bench |
| comparator.cclk_ff | fF | 4.063 | 4.0627 |  | schematic, comparator bench |
| track_hold.track_bw_ghz | GHz | 14.08 | 13.561 |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 188.75 | 195.98 |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | 1.4314e-10 | -1.3372e-09 |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -3.3503 | -3.2847 |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | 1.2742 | 1.2859 |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.0009 | 0.0011 |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0 | 0 |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 14.227 | 18.077 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 14.433 | 18.725 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 36.629 | 35.58 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 43.961 | 43.305 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 37.477 | 40.448 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 2.9921 | 7.7875 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 263.82 | 302.14 |  | schematic, clock_buffer bench |

## ff_hot

| figure | unit | wire 1 | wire 1.5 | wire 2 | wire 3 | rows and limits | from |
|---|---|---|---|---|---|---|---|
| comparator.hold_ok |  | 1 | 1 | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| sub_adc.kick_diff_mv | mV | run failed |  | run failed |  | hold_kick at most 2 | schematic, sub_adc bench |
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
| track_hold.track_bw_ghz | GHz | 11.813 |  | 11.573 |  |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 257.71 |  | 263.06 |  |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | -2.0359e-09 |  | 1.9004e-09 |  |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -5.9138 |  | -5.8735 |  |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | 1.14 |  | 1.1478 |  |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.0095 |  | 0.0095 |  |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0 |  | 0 |  |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 11.451 | 12.322 | 13.197 | 14.958 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 10.706 | 11.755 | 12.803 | 14.896 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 17.234 | 16.931 | 16.642 | 16.093 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 24.686 | 24.546 | 24.411 | 24.155 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 17.667 | 18.348 | 19.029 | 20.392 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 1.3784 | 0.54256 | 0.9108 | 3.0029 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 278.7 | 294.37 | 310.07 | 341.57 |  | schematic, clock_buffer bench |
| sub_adc.sub_adc_gain |  | run failed |  | run failed |  |  | schematic, sub_adc bench |
| sub_adc.sub_adc_offset_mv | mV | run failed |  | run failed |  |  | schematic, sub_adc bench |
| sub_adc.sub_adc_inl_mv | mV | run failed |  | run failed |  |  | schematic, sub_adc bench |
| sub_adc.kick_common_mv | mV | run failed |  | run failed |  |  | schematic, sub_adc bench |

## ff_cold

| figure | unit | wire 1 | wire 2 | rows and limits | from |
|---|---|---|---|---|---|
| comparator.hold_ok |  | 1 | 1 | comparator_hold at least 1 | schematic, comparator bench |
| comparator.threshold_ok |  | 1 | 1 | comparator_threshold at least 1 | schematic, comparator bench |
| comparator.decision_ps | ps | 30.888 | 30.697 |  | schematic, comparator bench |
| comparator.outp_high_v | V | 0.73118 | 0.73152 |  | schematic, comparator bench |
| comparator.outp_low_v | V | 0.00056458 | 0.00053387 |  | schematic, comparator bench |
| comparator.energy_fj | fJ | 51.943 | 52.004 |  | schematic, comparator bench |
| comparator.kick_diff_mv | mV | 33.506 | 32.882 |  | schematic, comparator bench |
| comparator.kick_cm_mv | mV | 234.9 | 220.8 |  | schematic, comparator bench |
| comparator.kick_diff_end_mv | mV | 3.2836 | 3.1539 |  | schematic, comparator bench |
| comparator.kick_cm_end_mv | mV | 3.0451 | 2.5214 |  | schematic, comparator bench |
| comparator.cin_ff | fF | 18.738 | 18.841 |  | schematic, comparator bench |
| comparator.cref_ff | fF | 4.9965 | 5.1492 |  | schematic, comparator bench |
| comparator.cclk_ff | fF | 5.0056 | 5.0054 |  | schematic, comparator bench |
| track_hold.track_bw_ghz | GHz | 13.502 | 13.196 |  | schematic, track_hold bench |
| track_hold.input_cap_ff | fF | 231.53 | 236.88 |  | schematic, track_hold bench |
| track_hold.pedestal_mv | mV | 1.3073e-09 | -1.9554e-09 |  | schematic, track_hold bench |
| track_hold.pedestal_cm_mv | mV | -6.3342 | -6.2912 |  | schematic, track_hold bench |
| track_hold.gain_error_pct | % | 0.94304 | 0.93952 |  | schematic, track_hold bench |
| track_hold.droop_mv | mV | 0.0011 | 0.0013 |  | schematic, track_hold bench |
| track_hold.settle_error_mv | mV | 0 | 0 |  | schematic, track_hold bench |
| clock_buffer.ck_rise_ps | ps | 10.001 | 11.582 |  | schematic, clock_buffer bench |
| clock_buffer.ck_fall_ps | ps | 9.5313 | 11.47 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_delay_ps | ps | 15.779 | 15.2 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_fall_delay_ps | ps | 22.848 | 22.622 |  | schematic, clock_buffer bench |
| clock_buffer.ckc_rise_ps | ps | 15.857 | 17.082 |  | schematic, clock_buffer bench |
| clock_buffer.ck_ckb_skew_ps | ps | 1.4488 | 0.98833 |  | schematic, clock_buffer bench |
| clock_buffer.iclk_ua | uA | 275.52 | 306.83 |  | schematic, clock_buffer bench |

## Failed runs

| bench | corner | wire | message |
|---|---|---|---|
| sub_adc | ff_hot | 1 | the command of bench sub_adc exited with 1: sub_adc: lane: comparator 1 never changed; see build/signoff/seaglass_rx.sim.sub_adc/spec/sub_adc/ff_hot_wire_1.0/command.log |
| sub_adc | ff_hot | 2 | the command of bench sub_adc exited with 1: sub_adc: lane: comparator 1 never changed; see build/signoff/seaglass_rx.sim.sub_adc/spec/sub_adc/ff_hot_wire_2.0/command.log |
