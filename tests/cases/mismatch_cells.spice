* Two-level netlist for the mismatch tests

.subckt pair inp inn outp outn tail vdd vss
NM1 outn inp tail vss nmos_lvt l=20n nfin=4 nf=8 m=1
NM2 outp inn tail vss nmos_lvt l=20n nfin=4 nf=8 m=1
NM3 outp outp vdd vdd pmos_lvt l=20n nfin=2 nf=4 m=1
C1 outp vss {0.15f*cfac} m=1
.ends pair

.subckt stage inp inn outp outn vdd vss
xpair inp inn outp outn tail vdd vss pair
NMtail tail bias vss vss nmos_lvt l=20n
+ nfin=4 nf=16 m=2
NMload[1] outn outn vdd vdd pmos_lvt l=20n nfin=2 nf=4 m=1 $x=0.1
R1 bias vss {10k*rfac} m=1
.ends stage
