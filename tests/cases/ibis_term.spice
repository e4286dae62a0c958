* Test case: a termination cell in signoff's form, with another cell before it
.subckt other a b
R1 a b 1k
.ends other
.subckt rx_term inp inn vdd vss
R1 inp ct {50*rfac} m=1
R2 inn ct {50*rfac} m=1
NM1 inp vss vss vss nmos_rvt l=20n nfin=8 nf=24 m=8
C12 ct vss {0.15f*cfac} m=1
.ends rx_term
