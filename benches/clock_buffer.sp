Clock buffer bench

* bench phase through 50 ohm
vph phsource 0 pulse(0 {vdd} 0 15p 15p 235p 500p)
rph phsource ph 50
vdd vdd 0 {vdd}
x1 ph ck ckb ckc vdd 0 rx_clock_buffer

* track and hold switch and dummy gates
* Feed their channels through 1 ohm, because an ideal source tied straight
* to source and drain stalls the transient step control.
vsignal signalsource 0 0.28
rsignal signalsource signal 1
nswitch signal ck signal 0 nmos_slvt l=20n nfin=16 nf=42 m=2
ndummy signal ckb signal 0 nmos_slvt l=20n nfin=8 nf=42 m=2
cckwire ck 0 {8f*cfac*wire}
cckbwire ckb 0 {8f*cfac*wire}

* fifteen comparator clock pins
cckc ckc 0 {90f*cfac}
cckcwire ckc 0 {8f*cfac*wire}

.control
set num_threads=1
tran 0.2p 1500p

let vlow = 0.2 * v(vdd)[0]
let vmid = 0.5 * v(vdd)[0]
let vhigh = 0.8 * v(vdd)[0]
meas tran rise trig v(ck) val=$&vlow rise=2 targ v(ck) val=$&vhigh rise=2 > /dev/null
meas tran fall trig v(ck) val=$&vhigh fall=2 targ v(ck) val=$&vlow fall=2 > /dev/null
meas tran ckcrise trig v(ck) val=$&vmid fall=2 targ v(ckc) val=$&vmid rise=2 > /dev/null
meas tran ckcfall trig v(ck) val=$&vmid rise=2 targ v(ckc) val=$&vmid fall=2 > /dev/null
meas tran skewfall trig v(ck) val=$&vmid fall=2 targ v(ckb) val=$&vmid rise=2 > /dev/null
meas tran skewrise trig v(ck) val=$&vmid rise=2 targ v(ckb) val=$&vmid fall=2 > /dev/null
meas tran ckcedge trig v(ckc) val=$&vlow rise=2 targ v(ckc) val=$&vhigh rise=2 > /dev/null
meas tran supply avg i(vdd) from=500p to=1500p > /dev/null

let ck_rise_ps = rise * 1e12
let ck_fall_ps = fall * 1e12
let ckc_delay_ps = ckcrise * 1e12
let ckc_fall_delay_ps = ckcfall * 1e12
let ckc_rise_ps = ckcedge * 1e12
let ck_ckb_skew_ps = max(abs(skewfall), abs(skewrise)) * 1e12
let iclk_ua = -supply * 1e6
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ckc_delay_ps = $&ckc_delay_ps"
echo "ckc_fall_delay_ps = $&ckc_fall_delay_ps"
echo "ckc_rise_ps = $&ckc_rise_ps"
echo "ck_ckb_skew_ps = $&ck_ckb_skew_ps"
echo "iclk_ua = $&iclk_ua"
.endc
