# Lane: starting the logic warm in a short deck

The logic needs its reset synchronisers, seventeen register writes and a start at the PRBS check before it can count, which at the 500 MHz word clock takes some 40 ns against a lane of about 25 ns. The lane's logic copies therefore run on a fast burst of clocks (8 ps a cycle, the four phases 2 ps apart) for the first 0.8 ns, in which they leave reset, take the stored codes through the register bus and start warm, and then switch to the bench's own 2 GHz phases. Nothing analog sees the burst, and the codes captured during it are discarded by the clear.

The first version cleared the counters on the word edge before the first judged word, and the checker then spent half of that word synchronising, so it counted 275 of 320 bits. The clear now keeps the sync, and the bench chooses the burst length (four choices 8 ps apart, each moving the word boundary by one 500 ps phase cycle) so that the word before the first judged one has its last twelve symbols sampled after 1 ns, which synchronises the checker before the count starts. The deck then runs to the edge that counts the tenth judged word, 3.875 ns after the last judged symbol was sampled, plus the 150 ps of the late copy.
