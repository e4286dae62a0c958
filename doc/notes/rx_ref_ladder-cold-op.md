# rx_ref_ladder: operating point fails at 0 C

At ss_cold and ff_cold the operating point failed with the default Sparse solver ("Transient op failed, timestep too small", trouble with node ibias, NaN on every node). The same deck converged with `.option klu` or with `rshunt=1e9`, and at the hot corners it converged without either.

The cause was the thermometer decoders, which were built from NAND2, NOR2 and AOI21 gates. Where both transistors of a series stack are off, the node between them has only the channel leakage of the OSDI model to hold it, and at 0 C that is far too little for Sparse. Removing the three NAND2 stacks of lines 13 to 15 alone made the deck converge.

Both decoders are now trees of pass-gate multiplexers (each output is either a rail or the output of the level below) and inverters, so every net has a driven path in every code. The ladder bench now converges at all five corners with the default solver. You should keep series stacks out of static logic in cells that are simulated at 0 C.

The decoders have since moved into the logic, so the ladder takes the segmented trim lines and holds no gate.
