* Subckt that places a cell no file defines

.subckt stage inp inn outp outn vdd vss
xpair inp inn outp outn tail vdd vss pair_missing
NMtail tail bias vss vss nmos_lvt l=20n nfin=4 nf=16 m=2
.ends stage
