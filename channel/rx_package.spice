* Seaglass-rx supply package

.subckt rx_package vext vdd_die vss

* package trace
rpackage vext feed 0.2
lpackage feed vdd_die 0.3n

* on-die decap
* Sized so rx_aggressor at 30 mA leaves 30 mVpp of 500 MHz ripple on vdd_die at tt
* (29.9 mVpp in channel/fit_aggressor.tcl). The 0.3 ohm is near sqrt(L/C) of the
* 144 MHz package resonance, which it damps.
cdie vdd_die vss 1.37n
cdamped vdd_die damp 2.7n
rdamp damp vss 0.3
.ends
