Track and hold bench on the buffer and comparators

* one slice, the T/H with its hold wire and comparators in reset
.subckt slice inp inn ck ckb ckr holdp holdn vcm vdd
xhold inp inn ck ckb ckr holdp holdn vdd 0 rx_track_hold
cholp holdp 0 {6f*cfac*wire}
choln holdn 0 {6f*cfac*wire}
xcomp1 holdp holdn vcm vcm 0 out1p out1n vdd 0 rx_comparator
xcomp2 holdp holdn vcm vcm 0 out2p out2n vdd 0 rx_comparator
xcomp3 holdp holdn vcm vcm 0 out3p out3n vdd 0 rx_comparator
xcomp4 holdp holdn vcm vcm 0 out4p out4n vdd 0 rx_comparator
xcomp5 holdp holdn vcm vcm 0 out5p out5n vdd 0 rx_comparator
xcomp6 holdp holdn vcm vcm 0 out6p out6n vdd 0 rx_comparator
xcomp7 holdp holdn vcm vcm 0 out7p out7n vdd 0 rx_comparator
xcomp8 holdp holdn vcm vcm 0 out8p out8n vdd 0 rx_comparator
xcomp9 holdp holdn vcm vcm 0 out9p out9n vdd 0 rx_comparator
xcomp10 holdp holdn vcm vcm 0 out10p out10n vdd 0 rx_comparator
xcomp11 holdp holdn vcm vcm 0 out11p out11n vdd 0 rx_comparator
xcomp12 holdp holdn vcm vcm 0 out12p out12n vdd 0 rx_comparator
xcomp13 holdp holdn vcm vcm 0 out13p out13n vdd 0 rx_comparator
xcomp14 holdp holdn vcm vcm 0 out14p out14n vdd 0 rx_comparator
xcomp15 holdp holdn vcm vcm 0 out15p out15n vdd 0 rx_comparator
.ends

* supply and bias
vdd vdd 0 {vdd}
iref 0 iref {20u/rfac}
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd 0 rx_bias
cibuf ibuf 0 {2f*cfac}
cvcm vcm 0 {2f*cfac}

* drive at the CTLE output common mode
* The pattern is in units of full scale. The scale is set after the AC run from the
* small-signal gain to the hold node for 250 mV held, and the buffer's compression at
* full scale leaves 214 to 234 mV, so the reset residual is scaled back to 250 mV.
vincm incm 0 0.5
vscale scale 0 0.125
vpattern pattern 0 dc 0 pwl(0 0 362.5p 0 377.5p 1 862.5p 1 877.5p -1 1542.5p -1 1557.5p 1)
bdrivep drivep incm v = v(scale) * v(pattern)
bdriven driven incm v = -v(scale) * v(pattern)
vacp inp drivep dc 0 ac 0.5
vacn inn driven dc 0 ac -0.5
xbuffer inp inn bufp bufn ibuf vdd 0 rx_cml_buffer
cbufp bufp 0 {8f*cfac}
cbufn bufn 0 {8f*cfac}

* four phases 125 ps apart, ph0 falls at 300 ps and every 500 ps after
* The DC values put slices 0 and 1 in track and 2 and 3 in hold for the AC run.
vph0 ph0source 0 dc {vdd} pulse(0 {vdd} 37.5p 25p 25p 225p 500p)
vph1 ph1source 0 dc {vdd} pulse(0 {vdd} 162.5p 25p 25p 225p 500p)
vph2 ph2source 0 dc 0 pulse(0 {vdd} 287.5p 25p 25p 225p 500p)
vph3 ph3source 0 dc 0 pulse(0 {vdd} 412.5p 25p 25p 225p 500p)
rph0 ph0source ph0 50
rph1 ph1source ph1 50
rph2 ph2source ph2 50
rph3 ph3source ph3 50

* clock buffers, each slice's reset on the previous slice's ck
xclock0 ph0 ck0 ckb0 ckc0 vdd 0 rx_clock_buffer
xclock1 ph1 ck1 ckb1 ckc1 vdd 0 rx_clock_buffer
xclock2 ph2 ck2 ckb2 ckc2 vdd 0 rx_clock_buffer
xclock3 ph3 ck3 ckb3 ckc3 vdd 0 rx_clock_buffer
cck0 ck0 0 {8f*cfac*wire}
cckb0 ckb0 0 {8f*cfac*wire}
cckc0 ckc0 0 {90f*cfac + 8f*cfac*wire}
cck1 ck1 0 {8f*cfac*wire}
cckb1 ckb1 0 {8f*cfac*wire}
cckc1 ckc1 0 {90f*cfac + 8f*cfac*wire}
cck2 ck2 0 {8f*cfac*wire}
cckb2 ckb2 0 {8f*cfac*wire}
cckc2 ckc2 0 {90f*cfac + 8f*cfac*wire}
cck3 ck3 0 {8f*cfac*wire}
cckb3 ckb3 0 {8f*cfac*wire}
cckc3 ckc3 0 {90f*cfac + 8f*cfac*wire}

* slice 0 under test, its input current sensed
vsensep bufp sensep 0
vsensen bufn sensen 0
xslice0 sensep sensen ck0 ckb0 ck3 holdp0 holdn0 vcm vdd slice
xslice1 bufp bufn ck1 ckb1 ck0 holdp1 holdn1 vcm vdd slice
xslice2 bufp bufn ck2 ckb2 ck1 holdp2 holdn2 vcm vdd slice
xslice3 bufp bufn ck3 ckb3 ck2 holdp3 holdn3 vcm vdd slice

* The operating point fails at cold corners without a path to ground on every node; 1 Tohm
* holds the hold nodes for 0.1 s, far beyond the bench.
.options rshunt=1e12 klu

.control
set num_threads=1

* tracking band, slices 0 and 1 tracking
echo "track_hold: small signal"
ac dec 40 100meg 100g
let hz = real(frequency)
let held = v(holdp0) - v(holdn0)
let buffered = v(bufp) - v(bufn)
let heldgain = abs(held)
let buffergain = abs(buffered)
let switchgain = abs(held / buffered)
let heldrel = heldgain / heldgain[0]
let bufferrel = buffergain / buffergain[0]
let switchrel = switchgain / switchgain[0]
let cin = imag((i(vsensep) - i(vsensen)) / (v(sensep) - v(sensen))) / (2 * pi * hz)
let phaseheld = cph(held)
let phasebuffer = cph(buffered)

* find the -3 dB points, the 1 GHz capacitance and the low-frequency delays
let track_bw_hz = 0
let buffer_bw_hz = 0
let switch_bw_hz = 0
let input_cap_ff = 0
let k = 1
while k < length(hz)
  if track_bw_hz = 0 and heldrel[k-1] >= 0.7071 and heldrel[k] < 0.7071
    let track_bw_hz = hz[k-1] + (hz[k] - hz[k-1]) * (heldrel[k-1] - 0.7071) / (heldrel[k-1] - heldrel[k])
  end
  if buffer_bw_hz = 0 and bufferrel[k-1] >= 0.7071 and bufferrel[k] < 0.7071
    let buffer_bw_hz = hz[k-1] + (hz[k] - hz[k-1]) * (bufferrel[k-1] - 0.7071) / (bufferrel[k-1] - bufferrel[k])
  end
  if switch_bw_hz = 0 and switchrel[k-1] >= 0.7071 and switchrel[k] < 0.7071
    let switch_bw_hz = hz[k-1] + (hz[k] - hz[k-1]) * (switchrel[k-1] - 0.7071) / (switchrel[k-1] - switchrel[k])
  end
  if hz[k-1] < 1e9 and hz[k] >= 1e9
    let input_cap_ff = cin[k] * 1e15
    let buffer_delay_ps = -phasebuffer[k] / (2 * pi * hz[k]) * 1e12
    let switch_delay_ps = -(phaseheld[k] - phasebuffer[k]) / (2 * pi * hz[k]) * 1e12
  end
  let k = k + 1
end
let track_bw_ghz = track_bw_hz / 1e9
let buffer_bw_ghz = buffer_bw_hz / 1e9
let switch_bw_ghz = switch_bw_hz / 1e9
let track_gain = heldgain[0]
echo "track_bw_ghz = $&track_bw_ghz"
echo "buffer_bw_ghz = $&buffer_bw_ghz"
echo "switch_bw_ghz = $&switch_bw_ghz"
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "switch_delay_ps = $&switch_delay_ps"
echo "input_cap_ff = $&input_cap_ff"

* set the drive for 250 mV held at full scale
let drive = 0.125 / track_gain
alter vscale dc = $&drive
echo "track_hold: full scale at the buffer input $&drive V a side"

* clocked run, slice 0 samples zero, plus, minus and a step
echo "track_hold: clocked run"
tran 2p 1880p
let vmid = 0.5 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
let vedgelow = 0.2 * v(vdd)[0]
let vedgehigh = 0.8 * v(vdd)[0]
let held = v(holdp0) - v(holdn0)
let buffered = v(bufp) - v(bufn)

* sampling edges of ck0, 300 ps after each phase edge at most
meas tran ckfall0 when v(ck0)=$&vmid fall=1 td=250p > /dev/null
meas tran ckfall1 when v(ck0)=$&vmid fall=1 td=750p > /dev/null
meas tran ckfall2 when v(ck0)=$&vmid fall=1 td=1250p > /dev/null
meas tran ckfall3 when v(ck0)=$&vmid fall=1 td=1750p > /dev/null
let sample0 = ckfall0 + 25p
let sample1 = ckfall1 + 25p
let sample2 = ckfall2 + 25p
let sample3 = ckfall3 + 25p
let tracked1 = ckfall1 - 30p
let tracked2 = ckfall2 - 30p

* reset window and next track after the plus sample
meas tran resetckb when v(ckb0)=$&vmid rise=1 td=750p > /dev/null
meas tran resetckr when v(ck3)=$&vmid rise=1 td=750p > /dev/null
meas tran resetrise when v(xslice0.xhold.reset)=$&vmid rise=1 td=750p > /dev/null
meas tran resetfall when v(xslice0.xhold.reset)=$&vmid fall=1 td=950p > /dev/null
meas tran trackstart when v(ck0)=$&vmid rise=1 td=950p > /dev/null
meas tran reconnect1 when v(ck0)=$&vlow rise=1 td=950p > /dev/null
meas tran reconnect2 when v(ck0)=$&vlow rise=1 td=1450p > /dev/null
meas tran ckedge trig v(ck0) val=$&vedgehigh fall=1 td=750p targ v(ck0) val=$&vedgelow fall=1 td=750p > /dev/null
let resetclocks = resetckb
if resetckr > resetckb
  let resetclocks = resetckr
end
let resetstart = resetrise
let holdend1 = resetstart - 2p
let tracked0 = ckfall0 - 30p

* held values
meas tran zeroheld find held at=$&sample0 > /dev/null
meas tran plusheld find held at=$&sample1 > /dev/null
meas tran minusheld find held at=$&sample2 > /dev/null
meas tran stepheld find held at=$&sample3 > /dev/null
meas tran plustracked find buffered at=$&tracked1 > /dev/null
meas tran plusbuffered find buffered at=$&ckfall1 > /dev/null
meas tran stepbuffered find buffered at=$&ckfall3 > /dev/null
meas tran minustracked find buffered at=$&tracked2 > /dev/null
meas tran plusend find held at=$&holdend1 > /dev/null
meas tran residual1 find held at=$&reconnect1 > /dev/null
meas tran residual2 find held at=$&reconnect2 > /dev/null
let heldp = v(holdp0)
meas tran cmheld find heldp at=$&sample0 > /dev/null
meas tran cmtrack find heldp at=$&tracked0 > /dev/null

let pedestal_mv = zeroheld * 1000
let pedestal_cm_mv = (cmheld - cmtrack) * 1000
let gain_error_pct = ((plusheld - minusheld) / (plustracked - minustracked) - 1) * 100
let droop_mv = abs(plusend - plusheld) * 1000
let settle_error_mv = abs(stepheld - plusheld) * 1000
let buffer_settle_mv = abs(stepbuffered - plusbuffered) * 1000
* Scale each residual to a held sample of 250 mV, because the buffer compresses the
* full-scale drive by up to 12 % at the slow corners and the reset's decay is linear.
let reset_residual_mv = max(abs(residual1 / plusheld), abs(residual2 / minusheld)) * 250
let full_scale_mv = (plusheld - minusheld) * 500
let phaseedge = 800p
let ck_delay_ps = (ckfall1 - phaseedge) * 1e12
let ck_fall_ps = ckedge * 1e12
let reset_clock_ps = (resetclocks - phaseedge) * 1e12
let reset_start_ps = (resetstart - phaseedge) * 1e12
let reset_end_ps = (resetfall - phaseedge) * 1e12
let track_start_ps = (trackstart - phaseedge) * 1e12
let reset_overlap_ps = reset_end_ps - track_start_ps
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_cm_mv = $&pedestal_cm_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "droop_mv = $&droop_mv"
echo "settle_error_mv = $&settle_error_mv"
echo "buffer_settle_mv = $&buffer_settle_mv"
echo "full_scale_mv = $&full_scale_mv"
echo "reset_residual_mv = $&reset_residual_mv"
echo "ck_delay_ps = $&ck_delay_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "reset_clock_ps = $&reset_clock_ps"
echo "reset_start_ps = $&reset_start_ps"
echo "reset_end_ps = $&reset_end_ps"
echo "track_start_ps = $&track_start_ps"
echo "reset_overlap_ps = $&reset_overlap_ps"
.endc
