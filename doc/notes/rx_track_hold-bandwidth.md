# rx_track_hold tracking bandwidth

The first cut had 400-fin slvt switches and a 40 fF hold capacitor per side. It tracked at 11.3 GHz at tt and 10.1 GHz at ss_hot (`signoff sim signoff/seaglass_rx.toml track_hold --corner ss_hot`), short of the 12 GHz needed at the slow corners.

The hold node is already heavy without any capacitor of its own. The 15 comparator gates of the fixture come to about 150 fF at ss_cold and 165 fF at ss_hot, and 210 fF at ff_hot. Behind the buffer's 40 ohm that alone sets a pole near 20 GHz, so the switch resistance and any added capacitance share what is left.

A sweep at ss_hot with the AC part of the bench gave these bandwidths.

| switch fins | hold capacitor | bandwidth at ss_hot |
|---|---|---|
| 400 | 0 | 12.5 GHz |
| 448 | 5 fF | 12.5 GHz |
| 512 | 10 fF | 12.5 GHz |
| 640 | 20 fF | 12.3 GHz |
| 960 | 0 | 13.8 GHz |

The cell now uses 448 fins (16 fins by 28 fingers) and 5 fF per side. Larger switches buy little bandwidth and load ck with more gate charge, which the clock buffer's power budget can't carry. With doubled wire loads the bandwidth at ss_hot is 12.1 GHz.

## With the draft comparator as the load

A hand run with 15 of the current rx_comparator netlists in place of the fixture, in reset as they are while the T/H tracks, gave 8.9 GHz at ss_hot and 9.2 GHz at ss_cold. Each comparator input presents about 16 fF in reset at ss_hot against 11 fF for the fixture's gate, mostly from the 224-fin kick dummy whose channel is formed during reset. The switch can't recover this, because 40 ohm times the hold node alone is then near 12 ps. The comparator's input capacitance in reset, or the buffer's output resistance, has to come down to reach 12 GHz.
