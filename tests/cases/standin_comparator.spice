** comparator cut down for the stand-in tests
.subckt rx_comparator inp inn refp refn clk outp outn vdd vss
*.PININFO inp:I inn:I refp:I refn:I clk:I outp:O outn:O vdd:B vss:B
M1 clkb clk vdd vdd pmos_lvt l=20n nfin=24 nf=1 m=1
M11 xp inn top vdd pmos_lvt l=20n nfin=32 nf=8 m=1
C2 xn inn {8f*cfac} m=1
R8 refp refp_gate {10k*rfac} m=1
.ends
