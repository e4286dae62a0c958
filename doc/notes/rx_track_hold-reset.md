# rx_track_hold: reset of the hold node before reconnection

With four phases of 50 % duty, T/H k reconnects to the buffer at the instant T/H k+2 samples and 125 ps before T/H k+3 samples, still holding its own sample from two UI earlier. The charge that it shares with the buffer settles into the sample of T/H k+3, which is a tap at 3 UI that neither the FFE nor the DFE reaches. In the CI run of 6baf43e the lane's fitted tap at 3 UI was 2.08 mV at tt and 5.49 mV at ss_cold, and the ss_cold eye at the T/H output was 35.66 mV against 40.

## Fix

The T/H takes a seventh port, ckr, the ck of the slice sampled one UI earlier (slice k takes ck of slice k+3 mod 4 from that slice's rx_clock_buffer). One slvt NMOS of 32 fins between outp and outn shorts the hold nodes while the T/H holds and ckr is high. Its gate is passed from ckr by a transmission gate on ckb and ck while the T/H holds, and pulled low by an NMOS on ck while it tracks. The reset therefore starts when ckr rises, about 120 ps after the sampling edge at every corner (sub_adc bench, design note "sub_adc: strobe kick bench at every corner"), after the last of the 15 comparators has latched (81.0 ps at ss_hot, 74.5 ps at ss_cold), and ends as ck rises and the switch closes. A single device between the two hold nodes keeps its channel charge common mode when it turns off.

## First topology

The first version put three series devices between the hold nodes (ckb, ckr, ckb) so that ckr's edges stayed off them. In a tracking or idle T/H the two nodes between those devices are reached only through devices that are off, so the front end's DC transfer in the model's block runs (`signoff sim signoff/seaglass_rx.toml lane --corner ss_cold`, schematic) failed gmin and source stepping at every point of its sweep and fell back to a transient operating point, still running after 20 CPU minutes where the whole set of block runs takes about 7. With the gated single device every node has a driven path at the operating point, and 17 points of the same sweep converged directly in 17 s.

## Figures

The lane on the schematic with seed alder (`signoff sim signoff/seaglass_rx.toml lane --corner ss_cold`, which runs wire = 1 and 2), on revision 528db98, which changes only the T/H against the CI run of 6baf43e:

| figure | ss_cold, 6baf43e | ss_cold, reset | ss_cold wire = 2, 6baf43e | ss_cold wire = 2, reset |
|---|---|---|---|---|
| errors / bits | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 |
| errors, capture -150 / +150 ps | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| eye_min_mv | 35.66 | 46.25 | 34.09 | 46.53 |
| isi_tap_3_mv | 5.49 | 0.99 | 6.24 | 1.17 |
| energy_pj_per_bit | 0.4542 | 0.4524 | 0.4624 | 0.4589 |
| eye_error_pct | 29.84 | 15.96 | 33.82 | 15.89 |
| margin_error_pct | 36.47 | 16.59 | 33.82 | 18.20 |
| cpu_minutes | 29.58 | 29.09 | 28.60 | 29.16 |

## Clocked records at ff_cold

With the reset in place the model's clocked decks at ff_cold stopped 14 ps into the transient ("Timestep too small", `signoff sim signoff/seaglass_rx.toml lane --corner ff_cold --at wire=1` on revision 03efb77), after dynamic and true gmin stepping had failed and source stepping had found the operating point. The clocked decks now hold each latch output low through the operating point, as the lane deck does, and the same ff_cold deck then found its operating point by dynamic gmin stepping and ran to its end. The tt deck of code 0 run both ways wrote held values that differ by at most 4 µV after 0.5 ns, so the records at the other corners are unmoved.
