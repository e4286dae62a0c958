CTLE AC bench over the four peaking codes

* Code 0
* The 10 nF capacitors stand for the module's DC blocks, so rx_term sets the input
* common mode. Gain is taken between the CTLE pins and its outputs, which drive the real buffer.
vsp0 srcp0 0 dc 0 ac 0.5
vsn0 srcn0 0 dc 0 ac -0.5
rsp0 srcp0 blkp0 50
rsn0 srcn0 blkn0 50
cbp0 blkp0 padp0 10n
cbn0 blkn0 padn0 10n
cpp0 padp0 0 {115f*cfac}
cpn0 padn0 0 {115f*cfac}
xterm0 padp0 padn0 vterm 0 rx_term
cwp0 padp0 0 {2f*cfac}
cwn0 padn0 0 {2f*cfac}
vprobe0 padp0 inp0 0
xctle0 inp0 padn0 outp0 outn0 0 0 ib0 vdd0 0 rx_ctle
iib0 0 ib0 {20u/rfac}
clp0 outp0 0 {2f*cfac}
cln0 outn0 0 {2f*cfac}
xbuf0 outp0 outn0 bufp0 bufn0 ibb0 vddb0 0 rx_cml_buffer
vddb0 vddb0 0 {vdd}
iibb0 0 ibb0 {20u/rfac}
cwbp0 bufp0 0 {8f*cfac}
cwbn0 bufn0 0 {8f*cfac}
vdd0 vdd0 0 {vdd}

* Code 1
vsp1 srcp1 0 dc 0 ac 0.5
vsn1 srcn1 0 dc 0 ac -0.5
rsp1 srcp1 blkp1 50
rsn1 srcn1 blkn1 50
cbp1 blkp1 padp1 10n
cbn1 blkn1 padn1 10n
cpp1 padp1 0 {115f*cfac}
cpn1 padn1 0 {115f*cfac}
xterm1 padp1 padn1 vterm 0 rx_term
cwp1 padp1 0 {2f*cfac}
cwn1 padn1 0 {2f*cfac}
xctle1 padp1 padn1 outp1 outn1 vdd1 0 ib1 vdd1 0 rx_ctle
iib1 0 ib1 {20u/rfac}
clp1 outp1 0 {2f*cfac}
cln1 outn1 0 {2f*cfac}
xbuf1 outp1 outn1 bufp1 bufn1 ibb1 vddb1 0 rx_cml_buffer
vddb1 vddb1 0 {vdd}
iibb1 0 ibb1 {20u/rfac}
cwbp1 bufp1 0 {8f*cfac}
cwbn1 bufn1 0 {8f*cfac}
vdd1 vdd1 0 {vdd}

* Code 2
vsp2 srcp2 0 dc 0 ac 0.5
vsn2 srcn2 0 dc 0 ac -0.5
rsp2 srcp2 blkp2 50
rsn2 srcn2 blkn2 50
cbp2 blkp2 padp2 10n
cbn2 blkn2 padn2 10n
cpp2 padp2 0 {115f*cfac}
cpn2 padn2 0 {115f*cfac}
xterm2 padp2 padn2 vterm 0 rx_term
cwp2 padp2 0 {2f*cfac}
cwn2 padn2 0 {2f*cfac}
xctle2 padp2 padn2 outp2 outn2 0 vdd2 ib2 vdd2 0 rx_ctle
iib2 0 ib2 {20u/rfac}
clp2 outp2 0 {2f*cfac}
cln2 outn2 0 {2f*cfac}
xbuf2 outp2 outn2 bufp2 bufn2 ibb2 vddb2 0 rx_cml_buffer
vddb2 vddb2 0 {vdd}
iibb2 0 ibb2 {20u/rfac}
cwbp2 bufp2 0 {8f*cfac}
cwbn2 bufn2 0 {8f*cfac}
vdd2 vdd2 0 {vdd}

* Code 3
vsp3 srcp3 0 dc 0 ac 0.5
vsn3 srcn3 0 dc 0 ac -0.5
rsp3 srcp3 blkp3 50
rsn3 srcn3 blkn3 50
cbp3 blkp3 padp3 10n
cbn3 blkn3 padn3 10n
cpp3 padp3 0 {115f*cfac}
cpn3 padn3 0 {115f*cfac}
xterm3 padp3 padn3 vterm 0 rx_term
cwp3 padp3 0 {2f*cfac}
cwn3 padn3 0 {2f*cfac}
xctle3 padp3 padn3 outp3 outn3 vdd3 vdd3 ib3 vdd3 0 rx_ctle
iib3 0 ib3 {20u/rfac}
clp3 outp3 0 {2f*cfac}
cln3 outn3 0 {2f*cfac}
xbuf3 outp3 outn3 bufp3 bufn3 ibb3 vddb3 0 rx_cml_buffer
vddb3 vddb3 0 {vdd}
iibb3 0 ibb3 {20u/rfac}
cwbp3 bufp3 0 {8f*cfac}
cwbn3 bufn3 0 {8f*cfac}
vdd3 vdd3 0 {vdd}

* Termination supply
vterm vterm 0 {vdd}

.control
set num_threads=1

* Operating point of code 0
op
let vout_cm = (v(outp0)+v(outn0))/2
let ictle_ma = -i(vdd0)*1e3
print vout_cm
print ictle_ma

* Gain near DC
ac lin 1 1e6 1e6
let g0 = db((v(outp0)-v(outn0))/(v(padp0)-v(padn0)))
let g1 = db((v(outp1)-v(outn1))/(v(padp1)-v(padn1)))
let g2 = db((v(outp2)-v(outn2))/(v(padp2)-v(padn2)))
let g3 = db((v(outp3)-v(outn3))/(v(padp3)-v(padn3)))
let dc_gain_db = g0
print dc_gain_db
set lowplot = $curplot

* Gain at 4 GHz
ac lin 1 4e9 4e9
let peaking_db_0 = db((v(outp0)-v(outn0))/(v(padp0)-v(padn0))) - {$lowplot}.g0
let peaking_db_1 = db((v(outp1)-v(outn1))/(v(padp1)-v(padn1))) - {$lowplot}.g1
let peaking_db_2 = db((v(outp2)-v(outn2))/(v(padp2)-v(padn2))) - {$lowplot}.g2
let peaking_db_3 = db((v(outp3)-v(outn3))/(v(padp3)-v(padn3))) - {$lowplot}.g3
let cin_ff = imag(i(vprobe0)/v(inp0))/(2*pi*4e9)*1e15
print peaking_db_0
print peaking_db_1
print peaking_db_2
print peaking_db_3
print cin_ff
.endc

.end
