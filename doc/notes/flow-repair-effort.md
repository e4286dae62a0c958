# Flow: timing repair on a design that misses by several periods

In the first run of the logic the floorplan's setup repair worked for more than five minutes on one endpoint (`sequencer.snapshot_gain[12]`) with its slack still near −10 ns. The setup repair after CTS then took about 18 s an iteration on the shared machine and moved the worst slack from −8.345 to −8.240 ns in 30 iterations, and it ran past the 20 iterations that `-max_iterations` was given, because the count restarts in each of its phases. Each iteration gained a few picoseconds against a miss of four word-clock periods (design note "Logic: timing in the kit's flow").

The flow now leaves out the floorplan's repair (REMOVE_ABC_BUFFERS = 1), repairs only hold after CTS (SKIP_CTS_REPAIR_TIMING = 1 and its own hook), and skips the repair after global routing (SKIP_INCREMENTAL_REPAIR = 1). Setup repair must come back once the logic's slack is within its reach.
