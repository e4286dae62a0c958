# Blocks at doubled wire loads

The wire factor scales the load of each T/H output to its 15 comparators and of each clock buffer output. The block benches that read it were run at wire = 1 and 2 on the schematic with the estimated wire loads: track_hold, comparator and clock_buffer at all five corners (`signoff sim signoff/seaglass_rx.toml track_hold comparator clock_buffer --corner C --at wire=1,2`), and the sub-ADC transfer at ss_hot and ff_hot (`signoff sim signoff/seaglass_rx.toml sub_adc --corner C --at wire=1,2`). The only block limit missed at wire = 2 is the 2 mV of the hold_kick row, which is missed at wire = 1 as well.

| held differential moved across the strobe | wire = 1 | wire = 2 |
|---|---|---|
| ss_hot, sub_adc bench | 4.91 mV | 4.56 mV |
| ff_hot, from the bench's waveforms | 9.92 mV | 10.06 mV |

## Cause

The comparator's input channels are off in reset and form at the strobe, so they draw their charge from the floating hold node (design note "rx_comparator: floating-inverter amplifier ahead of the latch"). The doubled wire load adds 6.9 fF a side at ss_hot to a hold node of about 270 fF (the 5 fF hold capacitor and 15 comparator inputs of about 17 fF), which would dilute the kick by about 2.5 %. The kick falls by 7 % at ss_hot and rises by 1.4 % at ff_hot, and what sets the rest of that move is not found. The clock edges also slow at wire = 2 (ckc rise 42.4 to 45.8 ps at ss_hot in the clock_buffer bench), which bears on how fast the channels form, but no run separated the two effects.

No fix is known within the wire load. The two ways to the 2 mV named in the Seaglass-rx architecture (section "Leaf cells") each have a recorded cost. A larger hold capacitance costs bandwidth, and the T/H tracks at 12.11 GHz at ss_hot with wire = 2, against the 12 GHz needed at the slow corners. Input channels that stay formed through reset were tried and dropped for their threshold sensitivity (design note "rx_comparator channel held through reset").

## Sub-ADC bench at ff_hot

The sub-ADC bench gives no figure at ff_hot at either wire factor. It stops with "comparator 1 never changed", because at nominal trims the ff_hot thresholds step about 26 mV at the hold node (comparators 2 and 14 at -158 and +158 mV), so comparators 1 and 15 sit near ±184 mV, outside the ramp of ±180 mV. The thresholds at wire = 1 and 2 agree within the ramp's 4 mV resolution, so this does not depend on the wire load. The ff_hot kicks in the table above were taken from the saved waveforms of those runs with the bench's own definition (the held differential 2 ps before and 150 ps after each rising ckc), which reproduces the bench's ss_hot figures to the printed digit.

## Other block limits at wire = 2

| limit | worst at wire = 2 | at wire = 1 | corner |
|---|---|---|---|
| T/H tracking bandwidth of 12 GHz or more at the slow corners | 12.11 GHz | 12.54 GHz | ss_hot |
| comparator_hold, decision held through reset | 1 | 1 | every corner |
| comparator_threshold, trip between 50 and 70 mV | 1 | 1 | every corner |
| ckc after the sampling edge | 15.2 ps | 15.8 ps | ff_cold |

The T/H tracks at 11.81 GHz at ff_hot with wire = 1 and 11.57 GHz with wire = 2, where the T/H input is heaviest (258 fF at wire = 1, with the bench's 15 comparator gates). The 12 GHz applies at the slow corners only. The ck to ckb skew at ss_hot grows from 3.5 to 8.9 ps at wire = 2 and to 14.1 ps at wire = 3. The bench prints its size and not its sign, so whether ckb still rises after ck falls, the harmless direction of the design note "rx_clock_buffer ck to ckb skew", is not shown. Every block figure at both wire factors is tabulated in the margin scan against the wire factor, with the commands that made it.
