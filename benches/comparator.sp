Comparator decision, hold, threshold, energy and kickback

* supply and clock
vvdd vdd 0 {vdd}
vclk clksrc 0 dc 0 ac 0 pulse(0 {vdd} 200p 15p 15p 235p 500p)
rclk clksrc clk 50

* hold nodes, tracking while clk is low
* Clock k rises at 200p + k*500p. Vin - Vref per cycle: +10, -10, +10 mV, 70 and 50 mV against 60 mV, +160 mV.
vinp inpsrc 0 dc 0.285 pwl(0 0.285 550p 0.285 560p 0.275 1050p 0.275 1060p 0.285 1550p 0.285 1560p 0.315 2050p 0.315 2060p 0.305 2550p 0.305 2560p 0.36)
vinn innsrc 0 dc 0.275 pwl(0 0.275 550p 0.275 560p 0.285 1050p 0.285 1060p 0.275 1550p 0.275 1560p 0.245 2050p 0.245 2060p 0.255 2550p 0.255 2560p 0.20)
vtrack track 0 dc 1 pulse(1 0 175p 1p 1p 290p 500p)
sinp inpsrc inp track 0 hold
sinn innsrc inn track 0 hold
.model hold sw vt=0.5 vh=0.1 ron=50 roff=1e13
* one fifteenth of the sub-ADC's hold capacitor and wire, since fifteen comparators kick it together
chp inp 0 {(5f*cfac + 6f*cfac*wire)/15}
chn inn 0 {(5f*cfac + 6f*cfac*wire)/15}

* reference taps with the ladder's 500 fF tap capacitor
vrefp refpsrc 0 dc 0.28 pwl(0 0.28 1550p 0.28 1560p 0.31 2550p 0.31 2560p 0.28)
vrefn refnsrc 0 dc 0.28 pwl(0 0.28 1550p 0.28 1560p 0.25 2550p 0.25 2560p 0.28)
rrefp refpsrc refp {100*rfac}
rrefn refnsrc refn {100*rfac}
cwp refp 0 {501f*cfac}
cwn refn 0 {501f*cfac}

* comparator and capture flop load
* The zero-volt sources carry the AC probe for the input and reference capacitance.
vsinp inp inpdut dc 0 ac 0
vsrefp refp refpdut dc 0 ac 0
xdut inpdut inn refpdut refn clk outp outn vdd 0 rx_comparator
clp outp 0 {1f*cfac}
cln outn 0 {1f*cfac}

.tran 0.5p 3100p

.control
set num_threads=1
run
let tr0 = 207.5e-12
let per = 500e-12
let vdd0 = v(vdd)[0]
let vh = vdd0/2
set vhalf = "$&vh"
let lo = 0.2*vdd0
let hi = 0.8*vdd0

* decision time at 10 mV (meas output goes to /dev/null so only figures print)
meas tran t1 trig v(clk) val=$vhalf td=600p rise=1 targ v(outn) val=$vhalf td=600p rise=1 > /dev/null
meas tran t2 trig v(clk) val=$vhalf td=1100p rise=1 targ v(outp) val=$vhalf td=1100p rise=1 > /dev/null
let decision_ps = ((t1 gt t2) ? t1 : t2) * 1e12

* held levels from 50 ps after clk until the next clk
meas tran p0min min v(outp) from=257.5p to=707.5p > /dev/null
meas tran n0max max v(outn) from=257.5p to=707.5p > /dev/null
meas tran p1max max v(outp) from=757.5p to=1207.5p > /dev/null
meas tran n1min min v(outn) from=757.5p to=1207.5p > /dev/null
meas tran p2min min v(outp) from=1257.5p to=1707.5p > /dev/null
meas tran n2max max v(outn) from=1257.5p to=1707.5p > /dev/null
let hold_ok = (p0min gt hi) and (n0max lt lo) and (p1max lt lo) and (n1min gt hi) and (p2min gt hi) and (n2max lt lo)
let outp_high_v = p2min
let outp_low_v = p1max

* threshold at 60 mV
meas tran p3 find v(outp) at=1900p > /dev/null
meas tran p4 find v(outp) at=2400p > /dev/null
let threshold_ok = (p3 gt hi) and (p4 lt lo)

* energy per decision over two cycles
meas tran qdd integ i(vvdd) from=600p to=1600p > /dev/null
let energy_fj = -qdd * vdd0 / 2 * 1e15

* hold-node kick in each evaluation, peak and settled
let vd = v(inp) - v(inn)
let vc = (v(inp) + v(inn)) / 2
let kick_diff_mv = 0
let kick_cm_mv = 0
let kick_diff_end_mv = 0
let kick_cm_end_mv = 0
let k = 0
repeat 6
  let ts = tr0 + k*per - 5p
  let te = tr0 + k*per + 235p
  let tz = tr0 + k*per + 200p
  meas tran d0 find vd at=$&ts > /dev/null
  meas tran c0 find vc at=$&ts > /dev/null
  meas tran dz find vd at=$&tz > /dev/null
  meas tran cz find vc at=$&tz > /dev/null
  meas tran dmax max vd from=$&ts to=$&te > /dev/null
  meas tran dmin min vd from=$&ts to=$&te > /dev/null
  meas tran cmax max vc from=$&ts to=$&te > /dev/null
  meas tran cmin min vc from=$&ts to=$&te > /dev/null
  let kd = 1e3*((abs(dmax - d0) gt abs(dmin - d0)) ? abs(dmax - d0) : abs(dmin - d0))
  let kc = 1e3*((abs(cmax - c0) gt abs(cmin - c0)) ? abs(cmax - c0) : abs(cmin - c0))
  let kdz = 1e3*abs(dz - d0)
  let kcz = 1e3*abs(cz - c0)
  echo "cycle $&k: peak kick $&kd mV differential, $&kc mV common mode; settled $&kdz, $&kcz mV"
  let kick_diff_mv = (kd gt kick_diff_mv) ? kd : kick_diff_mv
  let kick_cm_mv = (kc gt kick_cm_mv) ? kc : kick_cm_mv
  let kick_diff_end_mv = (kdz gt kick_diff_end_mv) ? kdz : kick_diff_end_mv
  let kick_cm_end_mv = (kcz gt kick_cm_end_mv) ? kcz : kick_cm_end_mv
  let k = k + 1
end

echo "hold_ok = $&hold_ok"
echo "decision_ps = $&decision_ps"
echo "outp_high_v = $&outp_high_v"
echo "outp_low_v = $&outp_low_v"
echo "threshold_ok = $&threshold_ok"
echo "energy_fj = $&energy_fj"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_end_mv = $&kick_diff_end_mv"
echo "kick_cm_end_mv = $&kick_cm_end_mv"

* capacitance of the input, reference and clock pins in reset
alter vsinp acmag=1
ac lin 1 1g 1g
let cin_ff = imag(i(vsinp)/v(inpdut))/(2*pi*1e9)*1e15
echo "cin_ff = $&cin_ff"
alter vsinp acmag=0
alter vsrefp acmag=1
ac lin 1 1g 1g
let cref_ff = imag(i(vsrefp)/v(refpdut))/(2*pi*1e9)*1e15
echo "cref_ff = $&cref_ff"
alter vsrefp acmag=0
alter vclk acmag=1
ac lin 1 1g 1g
let cclk_ff = -imag(i(vclk))/(2*pi*1e9)*1e15
echo "cclk_ff = $&cclk_ff"
.endc
.end
