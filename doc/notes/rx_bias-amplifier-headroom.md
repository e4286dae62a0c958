# rx_bias amplifier headroom at ss_hot

The first version of the replica loop used stacked slvt PMOS input pairs over a degenerated NMOS mirror. At ss_hot the bias bench showed vcm 24 mV below vref, while tt was within 1 mV. The pair's common source sat at 0.42 V and the mirror input at 0.39 V, so the sense-side pair had 36 mV across it, ran in triode and left the amplifier with a gain near 2.

The pairs are now rvt, which lifts the common source to 0.47 V to 0.54 V with the same 0.27 V to 0.29 V inputs, while the mirror input sits at 0.28 V to 0.29 V. The loop error is now under 0.7 mV at every corner in both cells.
