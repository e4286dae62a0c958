# rx_aggressor: bank multiplier

The first cut of rx_aggressor put `m={mult}` on INVx2_ASAP7_75t_R instances. ngspice refused it with `unknown subckt: ... x_pm_invx2_asap7_75t_r%a ... m={m}` and, with the names cleaned, `Mismatch: 0 formal but 1 actual params`. The kit inverter is a parasitic netlist whose inner PM_ subcircuits declare no parameters, and ngspice passes an instance multiplier down to them as one.

The bank is therefore one real slice (a driver and a bank inverter with its 4 fF load) and an F source that draws mult − 1 more copies of the slice's supply current. Every slice of a real bank sees the same rail and clock, so the rail current is the same.

The F source alone stopped the tt run at 19.1 ns with `Timestep too small ... trouble with node "v.xaggressor.vslice#branch"` under the default trapezoidal method. A 1 Ω local rail resistor in series with the slice removed it, and the run then held its current and ripple within 0.2 % from a 0.5 ps to a 5 ps step. Across the bank the resistor is 1/mult Ω. channel/fit_aggressor.tcl runs the bank this way at every corner.
