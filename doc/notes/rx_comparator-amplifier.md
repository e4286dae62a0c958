# rx_comparator: floating-inverter amplifier ahead of the latch

The StrongARM's threshold sigma was 8.8 mV at tt and 10.6 mV at ss_hot with every device mismatched (design note "rx_comparator offset sigma in the sub-ADC"), because the input pairs' integration gain ahead of the latch was only about 2.3. The cell now puts a fully dynamic floating-inverter amplifier ahead of a PMOS StrongARM latch and the NOR SR latch, with the same ports.

Every input drives an inverter pair (PMOS 256 fins, NMOS 384 fins, lvt) that runs during evaluation from an 80 fF reservoir capacitor, charged to the supply in reset and floated under the pairs at the strobe. NMOS and PMOS carry the same current, so the outputs' common mode holds while their difference grows. In reset the amplifier outputs, its two rails and the latch tail sit on `cmref`, about 0.34 V from a 2-fin lvt diode pair (7 to 16 uA), and no input device conducts. 8 fF from each input to the opposite output cancels the gate-drain capacitance, two 8-fin slvt switches short the amplifier outputs once the latch has decided, and the latch starts two inverter stages after the amplifier. Seven 1 Mohm resistors tie the reservoir plates and reset nodes, only so that the 60-comparator strobe decks find an operating point.

| figure | tt | ss_hot | ff_cold | previous cell, tt / ss_hot |
|---|---|---|---|---|
| threshold sigma, every device mismatched, seed alder, mV | 3.66 | 3.72 | | 8.79 / 10.59 |
| sigma after a line through each sub-ADC, mV | 3.37 | 3.29 | | 7.20 / 7.84 |
| decision time, ps | 36.1 | 45.5 | 30.9 | 31.1 / 41.2 |
| energy a decision, fJ | 46.0 | 43.1 | 51.9 | 33.7 at tt |
| input capacitance, fF | 17.8 | 17.1 | 18.7 | 18.5 |
| held value moved across the strobe (sub_adc bench), mV | 4.98 | | | 10.45 |
| held common mode moved across the strobe, mV | 59.3 | | | 7.96 |

The sigma figures come from the model's comparator search (nine bisection steps to 0.25 mV), the others from the comparator and sub_adc benches, all on the schematic. hold_ok and threshold_ok are 1 at all five corners, with about 4 ps left before the 50 ps hold window at ss_hot. The lane grows from 2,545 to 3,565 transistors.

Failures met on the way:

- A reservoir tail under the old StrongARM ended near 0.43 V, so the latch never rose far enough to hold. The inputs float on the shared hold node, so the gates follow the tail, and a reservoir tail alone cannot push the pairs into weak inversion.
- Drain switches that kept the input channels formed through reset dumped their charge onto the amplifier outputs (0.35 V with no signal, a gain of about 0.05).
- Amplifier outputs reset to ground stuck with the NMOS in triode, and outputs reset to a floating top rail sat at 0.35 V at tt but 0.64 V at ss_hot. The `cmref` diode pair sets the reset level.
- A top switch closing before the bottom one charged the outputs from the PMOS side, so the bottom switch takes `clk` and the top one `clkb`.
- Without the cross capacitors the amplified difference fed back through the gate-drain capacitance and cut a held 10 mV to 4 mV.
- Without the output equaliser the settled kick on the hold node was 15 to 27 mV, and a 4-fin lvt equaliser was too weak at ss_hot.
- A latch tail on `clkb` was fast, but the latch input devices then reached the input with a share of 0.53.
- The 60-comparator strobe decks found no operating point until the bottom rail and latch tail were tied to the reset level and the 1 Mohm resistors were added (source stepping then failed on 0 of 16 saved decks).

Open: the input channels are off in reset and form at the strobe, so the architecture's rule that the comparator inputs' channel stays formed through reset is not met as written, and the held common mode moves 59 mV across the strobe, after the decisions at tt, restored at the next track. The held difference still moves 5.0 mV against the 2 mV of the hold_kick row. The lane at tt with this cell (`signoff sim signoff/seaglass_rx.toml lane --corner tt --at wire=1`, seed alder, peaking code 2) decided 320 bits without error with the capture at ph k+1 and 150 ps before and after it, against 52 counted errors in 315 bits with the previous cell, with a smallest T/H eye of 43.2 mV and 0.584 pJ/bit. Its eye against the model is 29.4 % and its margin 35.1 %, against 20.6 % with the previous cell. The model bench at tt with this cell gives a peak-distortion margin of 26.8 mV (20.0 with the previous cell), convergence in 28,848 symbols and an offset residual of 1.05 mV, but a gain mismatch of 2.44 % against the 2 % row (1.41 % with the previous cell).

The other corners were then run with `signoff sim` (seed alder, wire = 1), the lane with its phases started high (design note "Lane: no operating point at ff_cold with the comparator's amplifier"), which left the tt figures above unchanged.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| lane errors / bits, capture at ph k+1 and moved by -150 and +150 ps | 0 / 320 | 0 / 320 | 3 / 320 | 0 / 320 | 12 / 320 |
| lane errors / bits with the previous cell | 52 / 315 | 0 / 320 | 36 / 320 | 0 / 320 | 54 / 320 |
| smallest T/H eye, mV | 43.2 | 36.0 | 30.2 | 43.4 | 38.7 |
| smallest T/H eye with the previous cell, mV | 46.7 | 41.3 | 40.9 | 42.4 | 46.3 |
| peaking code found on the model | 2 | 2 | 1 | 3 | 1 |
| peak-distortion margin (model), mV | 26.81 | 20 | 13.44 | 20 | 37.37 |
| gain mismatch (model), % | 2.444 | 0.868 | 2.387 | 0.494 | 2.173 |
| SNDR, worst sub-ADC, dB | | 22.78 | 21.94 | | |

The SNDR was 19.7 and 18.87 dB with the previous cell. The T/H eye at both slow corners is now below the 40 mV of the eye_th row, with the top eye the smallest, and the model's eye there is much wider than the lane's (84 % apart at ss_cold). The cause is not yet found. The comparator fault of the test suite (the latch feedback gate relabelled) still fails comparator_hold at tt.
