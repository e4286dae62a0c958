* Transistor line with a size that is not a number

.subckt pair inp inn outp outn tail vdd vss
NM1 outn inp tail vss nmos_lvt l=20n nfin=four nf=8 m=1
NM2 outp inn tail vss nmos_lvt l=20n nfin=4 nf=8 m=1
NM3 outp outp vdd vdd pmos_lvt l=20n nfin=2 nf=4 m=1
.ends pair
