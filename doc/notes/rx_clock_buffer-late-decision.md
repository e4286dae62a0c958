# rx_clock_buffer: decision late at ss_hot

In the lane at ss_hot (`signoff sim signoff/seaglass_rx.toml lane --corner ss_hot`), the symbols decided at the capture edge and at that edge moved 150 ps late had no error, but 82 of 320 bits were wrong with the capture moved 150 ps early.

The early capture falls 100 ps after the sampling edge of the bench phase. At ss_hot the phase reaches the T/H gate 35 ps after that edge, the comparator clock rises 40 ps after the T/H gate, and the comparators take 43 ps to decide, so the SR latches change 118 ps after the sampling edge. At tt the same sum is about 90 ps, and the early capture has no error there.

This is not fixed yet. Shortening the comparator-clock chain at the slow corners moves it too close to the sampling edge at the fast ones, where it already comes 16 ps after the T/H gate. Deriving the comparator clock from the phase in parallel with the T/H gate, rather than after it, is the next step.
