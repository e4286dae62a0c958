** comparator with an element that has no multiplier
.subckt rx_comparator inp inn refp refn clk outp outn vdd vss
M1 clkb clk vdd vdd pmos_lvt l=20n nfin=24 nf=1 m=1
C2 xn inn {8f*cfac}
.ends
