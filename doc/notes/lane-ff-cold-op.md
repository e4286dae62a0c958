# Lane: no operating point at ff_cold with the comparator's amplifier

With the floating-inverter amplifier in every comparator, the lane at ff_cold (`signoff sim signoff/seaglass_rx.toml lane --corner ff_cold --at wire=1`, seed alder) stopped before its first time point with "Transient op failed, timestep too small". Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the ladders' mirror nodes went to some 1e40 V. At tt the same deck had needed dynamic gmin stepping.

The bench's phases were low at t = 0, so every comparator's clock was high and all sixty sat in evaluation at the operating point, each with its reservoir floating on two 1 Mohm resistors and its latch balanced at the metastable point.

On a 50 ps copy of the ff_cold deck these changes were tried:

| change | operating point |
|---|---|
| none | failed after source stepping (87 s) |
| `gmin=1e-11` | failed as before |
| `itl1=500 gminsteps=40 srcsteps=40` | failed in 2 s, singular at an internal node of the reset switch |
| the default Sparse solver in place of KLU | source stepping failed, transient op not finished after 200 s and stopped |
| `pivrel=1e-6` | found by source stepping (209 s) |
| the four phases started high | found by source stepping (60 s) |

A tighter pivot tolerance would change every later step's factoring, and the reset start was three times quicker, so the lane bench now starts every phase high and lets it fall at the instant where the earlier waveform rose and then held for 250 ps, so the waveforms agree from the first sampling edge on. At the operating point the T/Hs track and every comparator sits in reset with its reservoir charged, its amplifier outputs on `cmref` and its latch on clear rails. The earlier waveform held the sub-ADCs in their first hold for the first 117 to 492 ps, and no judged symbol falls there.

The lane at tt (`signoff sim signoff/seaglass_rx.toml lane --corner tt --at wire=1`) gave the same figures with the phases started high as with the earlier waveform: 0 errors in 320 bits at all three capture instants, a smallest eye of 43.24 mV and 0.5842 pJ/bit. In the CI run of the merged revision every lane run (five corners at wire = 1 and both slow corners at wire = 2) found its operating point with 3 ps steps, five of them by dynamic gmin stepping and two by source stepping.
