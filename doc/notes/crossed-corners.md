# Crossed corners

Each block's shortest bench (term, ctle, buffer, bias, track_hold, clock_buffer, comparator and ladder decks) was run once at corners that the specification's ranges allow but the five locked corners do not cross, outside CI, with ngspice on the schematic and a copy of signoff's corner header edited for the process, supply, temperature, rfac and cfac. The CTLE was the final one of this revision.

| corner | result |
|---|---|
| ss, 0 °C and 85 °C, 0.735 V | every block works, no printed limit missed |
| ff, 0 °C and 85 °C, 0.665 V (fast and hot at low supply) | every block works, no printed limit missed. The T/H tracking bandwidth is 11.45 GHz at ff, 85 °C, 0.665 V, under the 12 GHz that the plan asks at the slow corners only |
| ss, 0 °C and 85 °C, 0.665 V, rfac 0.85 and cfac 0.85 | every block works. The buffer's gain falls to 0.81 dB, as at ss_hot |
| ff, 0 °C and 85 °C, 0.735 V, rfac 1.15 and cfac 1.15 | every block works. T/H bandwidth 11.59 GHz at 85 °C |
| tt, 25 °C, 0.70 V, rfac 0.85 with cfac 1.15, and the reverse | every block works, no printed limit missed |

Only the comparator bench prints limited figures (hold and threshold), and both held at every crossed corner. The pulse bench at ss, 85 °C, 0.665 V with rfac 0.85 and cfac 0.85 chose code 3 with a residual ISI of 0.062 and a peak of 97.4 mV, and at ff, 0 °C, 0.735 V with rfac 1.15 and cfac 1.15 code 0 with 0.050 and 132.7 mV, both inside the pulse rows' limits.

One failure was met. The T/H bench's operating point does not converge at the cold corners, the locked ss_cold among them, and ngspice falls back to a transient operating point, which at ss, 0 °C, 0.665 V with rfac and cfac at 0.85 had not finished after 16 CPU minutes. A shunt of 1 Tohm on every node (`.options rshunt=1e12`) lets it converge in 3 CPU minutes with the same figures (14.43 GHz, gain error 1.25 %), and the bench now carries it.

The comparator bench was run again at the ten crossed corners once the comparator took its floating-inverter amplifier, with the deck that `signoff sim signoff/seaglass_rx.toml comparator --corner tt` wrote and its header edited in the same way. The decision held through reset and the threshold fell in its window at every one of them.

| process, temperature, supply, rfac, cfac | decision (ps) | energy (fJ) |
|---|---|---|
| ss, 0 °C, 0.735 V, 1.15, 1.15 | 38.5 | 47.7 |
| ss, 85 °C, 0.735 V, 0.85, 1.15 | 41.7 | 55.6 |
| ff, 0 °C, 0.665 V, 1.15, 0.85 | 33.5 | 39.3 |
| ff, 85 °C, 0.665 V, 0.85, 0.85 | 35.3 | 47.4 |
| ss, 0 °C, 0.665 V, 0.85, 0.85 | 42.8 | 32.0 |
| ss, 85 °C, 0.665 V, 0.85, 0.85 | 44.9 | 38.5 |
| ff, 0 °C, 0.735 V, 1.15, 1.15 | 30.7 | 58.7 |
| ff, 85 °C, 0.735 V, 1.15, 1.15 | 32.9 | 68.9 |
| tt, 25 °C, 0.70 V, 0.85, 1.15 | 36.3 | 48.7 |
| tt, 25 °C, 0.70 V, 1.15, 0.85 | 36.1 | 43.0 |

The latest decision, 44.9 ps at ss, 85 °C, 0.665 V with rfac and cfac at 0.85, leaves 5 ps of the 50 ps hold window.

The crossed corners are not rows of the project, because the locked corners stay as they are.
