# rx_comparator channel held through reset

Two topologies that keep the input channels formed through reset were tried before the dummies: a clocked PMOS switch between the input drains and the latch, and a latch precharged high with a clocked NMOS foot. Both kept the 200 fF hold nodes within 1 mV and used 9 to 16 fJ a decision. In threshold staircases at tt, however, a 2 mV shift on one latch PMOS moved the comparator threshold by more than 10 mV, and the second topology alternated its decisions within a 4 mV band.

With the input drains starting at vdd, the latch devices limit the current and the inputs stay in triode with under 10 mV across them. Their transconductance is then too small, and the latch decides on its own mismatch. The alternation came from the held SR latch state loading sp and sn unequally. The design went back to the clocked-tail StrongARM, whose drains start at vss so that the inputs integrate in saturation, and cancels the kick with dummies instead.
