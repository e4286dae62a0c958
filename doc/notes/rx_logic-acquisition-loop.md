# Logic: Icarus loop at the second acquisition

The reset test's full sequence hung Icarus at the start of the second acquisition of the peaking search. The sequencer's next-state block set the acquisition's first-word enable to 0 and then to 1 in the same pass, and the same block read the acquisition's results, which depend on that enable. The momentary 0 made the acquisition recompute, which woke the block again, and the simulator never left the time step.

The acquisition enables are now plain assignments decoded from the state alone, outside the next-state block.
