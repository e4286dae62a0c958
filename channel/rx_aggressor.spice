* Seaglass-rx DSP aggressor

.subckt rx_aggressor clk vdd vss params: mult=13603

* one slice of the bank
* The 1 ohm stands for the slice's local rail and keeps the F source below from ringing
* under trapezoidal integration. Across the whole bank it is 1/mult ohm.
vslice vdd sense 0
rslice sense slice 1
xdrive vss slice clk drive INVx2_ASAP7_75t_R
xbank vss slice drive bank INVx2_ASAP7_75t_R
cbank bank vss 4f

* remaining slices
* The kit inverter's parasitic subcircuits take no parameters, so ngspice rejects an
* instance multiplier on it. Draw mult - 1 more copies of the slice current instead,
* which every slice would carry alike since they share the rail and the clock.
fslices vdd vss vslice {mult - 1}
.ends
