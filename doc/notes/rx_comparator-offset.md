# rx_comparator offset

A fixed-seed Monte Carlo of the final cell gives an input-referred threshold sigma of 5.5 mV at tt (mean 0.5 mV), against 3.5 mV. Every transistor got `delvtrand` with sigma = 27 mV / sqrt(nfin * nf * m), seeds 1001 to 1012, and each seed's threshold came from a staircase of 41 evaluations from -24 to +24 mV in 1.2 mV steps on the bench's 200 fF hold capacitors.

The four 256-fin inputs alone give 3.2 mV. Shifting one device by 5 mV at a time gives the share of each that reaches the input:

| devices | fins | share | sigma of the pair at the input |
|---|---|---|---|
| signal pair M6, M7 | 256 | 1.0 | 2.4 mV |
| reference pair M8, M9 | 256 | 0.9 | 2.1 mV |
| latch PMOS M14, M15 | 32 slvt | 0.4 to 0.5 | 2.7 to 3.4 mV |
| latch NMOS M16, M17 | 16 slvt | 0.2 to 0.3 | 1.9 to 2.9 mV |
| resets M18 to M21 | 8 | 0.1 or less | at most 1.9 mV for all four |

The integration gain ahead of the latch is only 2 to 2.5 at a 0.28 V input common mode and 0.7 V, and a 64-fin latch PMOS raised its share to 0.7, so larger latch devices buy little. The per-comparator trim named in DR-7 is needed to reach 3.5 mV. Until then the sub-ADC budget must carry about 5.5 mV.
