* Seaglass-rx channel
* The loss scale below was fitted to 7.0 dB SDD21 at 4 GHz by channel/fit_channel.tcl.

.subckt rx_channel inp inn outp outn params: loss=0.9189

* DC blocks
* The two 10 nF blocks in series with the 200 ohm loop of source and termination give
* a 1 us time constant, which holds PRBS7 baseline wander under 0.3 mVpp at the load.
* They cannot settle within a lane run, so start the source at zero differential and let
* the operating point charge them.
cblockp inp ap 10n
cblockn inn an 10n

* input half shunt
xshunt ap an rx_channel_shunt loss={loss} part=0.5

* coupled sections
* Each section is 6.25 ps long, which keeps the ladder cutoff near 50 GHz.
x1 ap an p1 n1 rx_channel_section loss={loss} part=1
x2 p1 n1 p2 n2 rx_channel_section loss={loss} part=1
x3 p2 n2 p3 n3 rx_channel_section loss={loss} part=1
x4 p3 n3 p4 n4 rx_channel_section loss={loss} part=1
x5 p4 n4 p5 n5 rx_channel_section loss={loss} part=1
x6 p5 n5 p6 n6 rx_channel_section loss={loss} part=1
x7 p6 n6 p7 n7 rx_channel_section loss={loss} part=1
x8 p7 n7 p8 n8 rx_channel_section loss={loss} part=1
x9 p8 n8 p9 n9 rx_channel_section loss={loss} part=1
x10 p9 n9 p10 n10 rx_channel_section loss={loss} part=1
x11 p10 n10 p11 n11 rx_channel_section loss={loss} part=1
x12 p11 n11 p12 n12 rx_channel_section loss={loss} part=1
x13 p12 n12 p13 n13 rx_channel_section loss={loss} part=1
x14 p13 n13 p14 n14 rx_channel_section loss={loss} part=1
x15 p14 n14 p15 n15 rx_channel_section loss={loss} part=1
x16 p15 n15 p16 n16 rx_channel_section loss={loss} part=1
x17 p16 n16 p17 n17 rx_channel_section loss={loss} part=1
x18 p17 n17 p18 n18 rx_channel_section loss={loss} part=1
x19 p18 n18 p19 n19 rx_channel_section loss={loss} part=1
x20 p19 n19 p20 n20 rx_channel_section loss={loss} part=1
x21 p20 n20 p21 n21 rx_channel_section loss={loss} part=1
x22 p21 n21 p22 n22 rx_channel_section loss={loss} part=1
x23 p22 n22 p23 n23 rx_channel_section loss={loss} part=1
x24 p23 n23 p24 n24 rx_channel_section loss={loss} part=1
x25 p24 n24 p25 n25 rx_channel_section loss={loss} part=1
x26 p25 n25 p26 n26 rx_channel_section loss={loss} part=1
x27 p26 n26 p27 n27 rx_channel_section loss={loss} part=1
x28 p27 n27 p28 n28 rx_channel_section loss={loss} part=1
x29 p28 n28 p29 n29 rx_channel_section loss={loss} part=1
x30 p29 n29 p30 n30 rx_channel_section loss={loss} part=1
x31 p30 n30 p31 n31 rx_channel_section loss={loss} part=1
x32 p31 n31 outp outn rx_channel_section loss={loss} part=0.5
.ends

.subckt rx_channel_section ap an bp bn params: loss=1 part=1

* skin effect, positive line
* The branches follow Rdc * sqrt(1 + jf / 32 MHz) within 4 %, internal inductance included.
rskinp ap sp {22.06*loss}
rskinp1 ap sp1 {0.5777*loss}
lskinp1 sp1 sp {2.873n*loss}
rskinp2 ap sp2 {0.9900*loss}
lskinp2 sp2 sp {984.8p*loss}
rskinp3 ap sp3 {3.318*loss}
lskinp3 sp3 sp {660.2p*loss}
rskinp4 ap sp4 {6.622*loss}
lskinp4 sp4 sp {263.5p*loss}
rskinp5 ap sp5 {13.38*loss}
lskinp5 sp5 sp {106.5p*loss}

* skin effect, negative line
rskinn an sn {22.06*loss}
rskinn1 an sn1 {0.5777*loss}
lskinn1 sn1 sn {2.873n*loss}
rskinn2 an sn2 {0.9900*loss}
lskinn2 sn2 sn {984.8p*loss}
rskinn3 an sn3 {3.318*loss}
lskinn3 sn3 sn {660.2p*loss}
rskinn4 an sn4 {6.622*loss}
lskinn4 sn4 sn {263.5p*loss}
rskinn5 an sn5 {13.38*loss}
lskinn5 sn5 sn {106.5p*loss}

* coupled inductance
lp sp bp 338.2p
ln sn bn 338.2p
kline lp ln 0.15

xshunt bp bn rx_channel_shunt loss={loss} part={part}
.ends

.subckt rx_channel_shunt p n params: loss=1 part=1

* line capacitance
cp p 0 {115.9f*part}
cn n 0 {115.9f*part}
cmutual p n {10.0f*part}

* dielectric loss, positive line
* Five Debye branches from 100 MHz to 26 GHz give a loss tangent near 0.04.
cdielp1 p dp1 {2.269f*part*loss}
rdielp1 dp1 0 {701.4k/(part*loss)}
cdielp2 p dp2 {4.589f*part*loss}
rdielp2 dp2 0 {86.71k/(part*loss)}
cdielp3 p dp3 {5.592f*part*loss}
rdielp3 dp3 0 {17.79k/(part*loss)}
cdielp4 p dp4 {2.919f*part*loss}
rdielp4 dp4 0 {8.518k/(part*loss)}
cdielp5 p dp5 {7.879f*part*loss}
rdielp5 dp5 0 {789.0/(part*loss)}

* dielectric loss, negative line
cdieln1 n dn1 {2.269f*part*loss}
rdieln1 dn1 0 {701.4k/(part*loss)}
cdieln2 n dn2 {4.589f*part*loss}
rdieln2 dn2 0 {86.71k/(part*loss)}
cdieln3 n dn3 {5.592f*part*loss}
rdieln3 dn3 0 {17.79k/(part*loss)}
cdieln4 n dn4 {2.919f*part*loss}
rdieln4 dn4 0 {8.518k/(part*loss)}
cdieln5 n dn5 {7.879f*part*loss}
rdieln5 dn5 0 {789.0/(part*loss)}
.ends
