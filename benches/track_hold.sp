Track and hold bench

* buffer follower and comparator load
.subckt track_rig drivep driven ck ckb outp outn vdd
rp drivep inp 40
rn driven inn 40
cwp inp 0 {8f*cfac}
cwn inn 0 {8f*cfac}
vsensep inp pinp 0
vsensen inn pinn 0
x1 pinp pinn ck ckb 0 outp outn vdd 0 rx_track_hold
* Feed the tail node through 1 ohm, because a source tied straight to the
* fixture's source and drain stalls the transient step control.
vcomp supply 0 0.55
rcomp supply tail 1
ngp tail outp tail tail pmos_lvt l=20n nfin=256 nf=1 m=15
ngn tail outn tail tail pmos_lvt l=20n nfin=256 nf=1 m=15
cfp outp 0 {6f*cfac*wire}
cfn outn 0 {6f*cfac*wire}
.ends

* ideal clocks, ck falls at 250 and 750 ps
vck ck 0 pulse(0 {vdd} -7.5p 15p 15p 235p 500p)
vckb ckb 0 pulse({vdd} 0 -7.5p 15p 15p 235p 500p)
vdd vdd 0 {vdd}

* zero input
vzp zp 0 0.28
vzn zn 0 0.28
xzero zp zn ck ckb zop zon vdd track_rig

* plus and minus full scale
vpp pp 0 0.3425
vpn pn 0 0.2175
xplus pp pn ck ckb pop pon vdd track_rig
vmp mp 0 0.2175
vmn mn 0 0.3425
xminus mp mn ck ckb mop mon vdd track_rig

* input swings to the other level during hold
vdp dp 0 pwl(0 0.3425 760p 0.3425 775p 0.2175)
vdn dn 0 pwl(0 0.2175 760p 0.2175 775p 0.3425)
xdroop dp dn ck ckb dop don vdd track_rig

* step of 250 mV at the start of track
vsp sp 0 pwl(0 0.2175 492.5p 0.2175 507.5p 0.3425)
vsn sn 0 pwl(0 0.3425 492.5p 0.3425 507.5p 0.2175)
xsettle sp sn ck ckb sop son vdd track_rig

* switch held on for the AC run
vap ap 0 0.28 ac 0.5
van an 0 0.28 ac -0.5
xac ap an vdd 0 aop aon vdd track_rig

* The operating point fails at cold corners without a path to ground on every node; 1 Tohm
* holds the hold nodes for 0.1 s, far beyond the bench.
.options rshunt=1e12

.control
set num_threads=1

* tracking bandwidth
ac dec 200 100meg 200g
let gain = abs(v(aop) - v(aon))
let drop = gain / gain[0] - 0.7071
meas ac f3db when drop=0 fall=1 > /dev/null
let cin = abs(imag(i(v.xac.vsensep) / v(xac.pinp))) / (2 * pi * frequency)
meas ac cinlow find cin at=1e9 > /dev/null
let track_bw_ghz = f3db / 1e9
let input_cap_ff = cinlow * 1e15
echo "track_bw_ghz = $&track_bw_ghz"
echo "input_cap_ff = $&input_cap_ff"

* sampling, hold and settling
tran 0.5p 1000p
let zero = v(zop) - v(zon)
let plus = v(pop) - v(pon)
let minus = v(mop) - v(mon)
let swing = v(dop) - v(don)
let step = v(sop) - v(son)
meas tran zeroheld find zero at=770p > /dev/null
meas tran cmheld find v(zop) at=770p > /dev/null
meas tran cmtrack find v(zop) at=740p > /dev/null
meas tran plusheld find plus at=770p > /dev/null
meas tran minusheld find minus at=770p > /dev/null
meas tran swingstart find swing at=758p > /dev/null
meas tran swingend find swing at=992p > /dev/null
meas tran stepheld find step at=770p > /dev/null
let pedestal_mv = zeroheld * 1000
let pedestal_cm_mv = (cmheld - cmtrack) * 1000
let gain_error_pct = ((plusheld - minusheld) / 0.25 - 1) * 100
let droop_mv = abs(swingend - swingstart) * 1000
let settle_error_mv = abs(stepheld - plusheld) * 1000
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_cm_mv = $&pedestal_cm_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "droop_mv = $&droop_mv"
echo "settle_error_mv = $&settle_error_mv"
.endc
