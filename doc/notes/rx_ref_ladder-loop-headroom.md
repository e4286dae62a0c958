# rx_ref_ladder: midpoint loop without headroom

The first cut printed `cm_error_mv = 161.6` and an offset trim of only 1.9 mV at tt (`signoff sim signoff/seaglass_rx.toml ladder --corner tt`). The midpoint loop had settled with the P string's midpoint at 0.12 V.

The loop amplifier had a slvt PMOS pair at vcm, so its tail sat near 0.34 V, and an rvt NMOS load with 100 mV of degeneration that needed about 0.33 V. The rvt bottom sink needed a gate of about 0.32 V at 50 uA. The amplifier could not reach that gate voltage, so the pair collapsed and the sink stayed in triode with the string pulled down.

The pair is now lvt with 256 fins, the load is slvt with 130 mV of degeneration, and the sink is lvt with 128 fins, so the sink gate (0.20 to 0.25 V) sits next to the load diode at every corner. Note that the residual mismatch of the two drain voltages sets the loop's systematic offset through the pair's DIBL. A 100 k load gave up to +5 mV and a 150 k load gave -6.6 mV at ff_hot, so 130 k was chosen.

The same mechanism made the loop offset follow the tail current. With an undegenerated 16-fin tail mirror, one fixed-seed mismatch draw (seed 3 of the hand Monte Carlo) moved both midpoints by about -9 mV together. The tail source and its reference now have 64 fins and 100 mV of degeneration, and that draw moved the common mode by less than 0.1 mV. `cm_error_mv` is now 0.5 to 3.4 mV over the five corners without mismatch.
