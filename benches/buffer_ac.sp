CML buffer bench

* slice load, a T/H with its hold wire and 15 comparators in reset
.subckt slice_load inp inn ck ckb vcm vdd
xhold inp inn ck ckb 0 holdp holdn vdd 0 rx_track_hold
cholp holdp 0 {6f*cfac*wire}
choln holdn 0 {6f*cfac*wire}
xcomp1 holdp holdn vcm vcm 0 code1 codeb1 vdd 0 rx_comparator
xcomp2 holdp holdn vcm vcm 0 code2 codeb2 vdd 0 rx_comparator
xcomp3 holdp holdn vcm vcm 0 code3 codeb3 vdd 0 rx_comparator
xcomp4 holdp holdn vcm vcm 0 code4 codeb4 vdd 0 rx_comparator
xcomp5 holdp holdn vcm vcm 0 code5 codeb5 vdd 0 rx_comparator
xcomp6 holdp holdn vcm vcm 0 code6 codeb6 vdd 0 rx_comparator
xcomp7 holdp holdn vcm vcm 0 code7 codeb7 vdd 0 rx_comparator
xcomp8 holdp holdn vcm vcm 0 code8 codeb8 vdd 0 rx_comparator
xcomp9 holdp holdn vcm vcm 0 code9 codeb9 vdd 0 rx_comparator
xcomp10 holdp holdn vcm vcm 0 code10 codeb10 vdd 0 rx_comparator
xcomp11 holdp holdn vcm vcm 0 code11 codeb11 vdd 0 rx_comparator
xcomp12 holdp holdn vcm vcm 0 code12 codeb12 vdd 0 rx_comparator
xcomp13 holdp holdn vcm vcm 0 code13 codeb13 vdd 0 rx_comparator
xcomp14 holdp holdn vcm vcm 0 code14 codeb14 vdd 0 rx_comparator
xcomp15 holdp holdn vcm vcm 0 code15 codeb15 vdd 0 rx_comparator
.ends

* Dip the die rail as the DSP aggressor does on its word clock's rising edge at 300 ps and 1.3 ns.
* The shape is the rail of the package with the aggressor at ss_cold, 28.7 mV down 70 ps after the
* edge, scaled with vdd. The aggressor's inverter bank leaves this deck with no operating point
* at ss_cold, and in the lane the rail is back near its resting level by the next rising edge.
vrest rest 0 {vdd*0.999}
vdip vdd_die rest pwl(0 0 300p 0 320p {vdd*0.0021} 325p {vdd*0.0003}
+ 330p {vdd*-0.0084} 335p {vdd*-0.0172} 340p {vdd*-0.0251} 345p {vdd*-0.0316} 350p {vdd*-0.0365}
+ 355p {vdd*-0.0396} 360p {vdd*-0.0412} 370p {vdd*-0.0421} 380p {vdd*-0.0417} 400p {vdd*-0.04}
+ 450p {vdd*-0.0357} 500p {vdd*-0.0319} 600p {vdd*-0.0255} 700p {vdd*-0.0205} 800p {vdd*-0.0164}
+ 1000p {vdd*-0.0105} 1280p 0 1300p 0 1320p {vdd*0.0021} 1325p {vdd*0.0003}
+ 1330p {vdd*-0.0084} 1335p {vdd*-0.0172} 1340p {vdd*-0.0251} 1345p {vdd*-0.0316}
+ 1350p {vdd*-0.0365} 1355p {vdd*-0.0396} 1360p {vdd*-0.0412} 1370p {vdd*-0.0421}
+ 1380p {vdd*-0.0417} 1400p {vdd*-0.04} 1450p {vdd*-0.0357} 1500p {vdd*-0.0319} 1600p {vdd*-0.0255}
+ 1700p {vdd*-0.0205} 1800p {vdd*-0.0164} 2000p {vdd*-0.0105})

* Bias from an ideal current, and the comparator references on the T/H common mode. The
* deck with rx_bias for both found no operating point at ss_cold in its common-mode loop.
ibias 0 ibuf {20u/rfac}
vcm vcm 0 {0.4*vdd}

* Drive at the CTLE output common mode. The input rests at zero for the operating point, falls
* to the low level, then crosses 136 ps after each aggressor edge with 30 ps edges, up and back.
* The AC run sets amp for +-125 mV out.
.param amp=0
vincm incm 0 0.5
vinp inp incm dc 0 ac 0.5 pwl(0 0 20p 0 50p {-amp} 421p {-amp} 451p {amp} 1421p {amp} 1451p {-amp})
vinn inn incm dc 0 ac 0.5 180 pwl(0 0 20p 0 50p {amp} 421p {amp} 451p {-amp} 1421p {-amp} 1451p {amp})

vbuf vdd_die vdd_buffer 0
x1 inp inn outp outn ibuf vdd_buffer 0 rx_cml_buffer

* load with the output wire, two tracking and two holding T/Hs
cwirep outp 0 {8f*cfac}
cwiren outn 0 {8f*cfac}
vloadp outp loadp 0
vloadn outn loadn 0
vtrackp loadp trackp 0
vtrackn loadn trackn 0
xtrack0 trackp trackn vdd_die 0 vcm vdd_die slice_load
xtrack1 loadp loadn vdd_die 0 vcm vdd_die slice_load
xhold2 loadp loadn 0 vdd_die vcm vdd_die slice_load
xhold3 loadp loadn 0 vdd_die vcm vdd_die slice_load

* probe output impedance on a second copy
vdd2 vdd2 0 {vdd}
ibias2 0 ibias2 {20u/rfac}
x2 incm incm testp testn ibias2 vdd2 0 rx_cml_buffer
itestp 0 testp dc 0 ac 0.5
itestn testn 0 dc 0 ac 0.5

* Ramp the transfer curve on a third, unloaded copy, up and back down so that its delay cancels.
* The comparator gates and open switches draw no DC current, and a DC sweep of this deck falls
* back to a transient operating point at every point.
vdd3 vdd3 0 {vdd}
ibias3 0 ibias3 {20u/rfac}
vsweepp sweepp incm pwl(0 0 100p -0.15 1000p 0.15 1900p -0.15)
vsweepn sweepn incm pwl(0 0 100p 0.15 1000p -0.15 1900p 0.15)
x3 sweepp sweepn sweep_outp sweep_outn ibias3 vdd3 0 rx_cml_buffer

* Give every node a path to ground. Use 1 Gohm, not the T/H bench's 1 Tohm, because with 1 Tohm
* the transient failed at its first step on some sizes and corners, after the operating point
* had stepped gmin past the floating internal nodes of the T/H dummies. 1 Gohm holds a hold node
* for 0.4 ms.
.options rshunt=1e9

* Solve with KLU and go straight to source stepping. The holding T/Hs' hold nodes leave the
* first Newton solve singular, and gmin stepping then takes up to 3,000 iterations or fails.
.options klu gminsteps=0

.control
set num_threads=1
echo "buffer: small signal"
ac dec 40 10meg 100g
let hold_db = db(v(xtrack0.holdp) - v(xtrack0.holdn))
let out_db = db(v(outp) - v(outn))
let dc_gain_db = real(hold_db[0])
let peaking_db = real(vecmax(hold_db)) - dc_gain_db
let drop_db = real(hold_db) - dc_gain_db + 3
let out_drop_db = real(out_db) - real(out_db[0]) + 3
let hz = real(frequency)
let cin = -imag(i(vinp)) / (2 * pi * hz * 0.5)
let cload = imag((i(vloadp) - i(vloadn)) / (v(outp) - v(outn))) / (2 * pi * hz)
let ctrack = imag((i(vtrackp) - i(vtrackn)) / (v(outp) - v(outn))) / (2 * pi * hz)
let zout = mag(v(testp) - v(testn))

* find the -3 dB points and the spot values
let bw_hz = 0
let out_bw_hz = 0
let input_cap_ff = 0
let load_cap_ff = 0
let track_load_cap_ff = 0
let output_impedance_ohm = 0
let output_impedance_4ghz_ohm = 0
let k = 1
while k < length(hz)
  if drop_db[k-1] >= 0 and drop_db[k] < 0
    let bw_hz = hz[k-1] + (hz[k] - hz[k-1]) * drop_db[k-1] / (drop_db[k-1] - drop_db[k])
  end
  if out_drop_db[k-1] >= 0 and out_drop_db[k] < 0
    let out_bw_hz = hz[k-1] + (hz[k] - hz[k-1]) * out_drop_db[k-1] / (out_drop_db[k-1] - out_drop_db[k])
  end
  if hz[k-1] < 1e8 and hz[k] >= 1e8
    let output_impedance_ohm = zout[k]
  end
  if hz[k-1] < 1e9 and hz[k] >= 1e9
    let input_cap_ff = cin[k] * 1e15
    let load_cap_ff = cload[k] * 1e15
    let track_load_cap_ff = ctrack[k] * 1e15
  end
  if hz[k-1] < 4e9 and hz[k] >= 4e9
    let output_impedance_4ghz_ohm = zout[k]
  end
  let k = k + 1
end
let bw_ghz = bw_hz / 1e9
let out_bw_ghz = out_bw_hz / 1e9
print dc_gain_db
print bw_ghz
print out_bw_ghz
print peaking_db
print input_cap_ff
print load_cap_ff
print track_load_cap_ff
print output_impedance_ohm
print output_impedance_4ghz_ohm

* scale the edges for +-125 mV out at the small-signal gain
let step_amplitude = 0.0625 / 10 ^ (dc_gain_db / 20)
set step_text = "$&step_amplitude"
alterparam amp = $step_text
reset

echo "buffer: operating point, full-swing steps on the rail's dip, transfer ramp"
tran 1p 1950p 0 2p
let vout_cm = (v(outp)[0] + v(outn)[0]) / 2
let ibuf_ma = i(vbuf)[0] * 1000
print vout_cm
print ibuf_ma

* settling from each input crossing, final value 500 ps on
let t = time
let vod = v(outp) - v(outn)
let vhold = v(xtrack0.holdp) - v(xtrack0.holdn)
meas tran high_final find vod at=936p > /dev/null
meas tran high_at_ui find vod at=561p > /dev/null
meas tran hold_high_final find vhold at=936p > /dev/null
meas tran hold_high_at_ui find vhold at=561p > /dev/null
meas tran low_final find vod at=1936p > /dev/null
meas tran low_at_ui find vod at=1561p > /dev/null
meas tran hold_low_final find vhold at=1936p > /dev/null
meas tran hold_low_at_ui find vhold at=1561p > /dev/null
meas tran rail_at_rise find v(vdd_die) at=436p > /dev/null
meas tran rail_at_fall find v(vdd_die) at=1436p > /dev/null
* Take the settling as the last time the output lies outside its 2 mV band in each window. An
* output that never leaves the band had no step, so it prints no settling and the run fails.
let rise_off = 436e-12
let fall_off = 1436e-12
let rise_outside = 0
let fall_outside = 0
let k = 1
while k < length(t)
  let miss_before = abs(vod[k-1] - high_final) - 2e-3
  let miss_after = abs(vod[k] - high_final) - 2e-3
  if t[k] > 436e-12 and t[k] <= 936e-12
    if miss_after > 0
      let rise_off = t[k]
      let rise_outside = rise_outside + 1
    end
    if miss_before > 0 and miss_after <= 0
      let rise_off = t[k-1] + (t[k] - t[k-1]) * miss_before / (miss_before - miss_after)
    end
  end
  let miss_before = abs(vod[k-1] - low_final) - 2e-3
  let miss_after = abs(vod[k] - low_final) - 2e-3
  if t[k] > 1436e-12 and t[k] <= 1936e-12
    if miss_after > 0
      let fall_off = t[k]
      let fall_outside = fall_outside + 1
    end
    if miss_before > 0 and miss_after <= 0
      let fall_off = t[k-1] + (t[k] - t[k-1]) * miss_before / (miss_before - miss_after)
    end
  end
  let k = k + 1
end
let settle_rise_ps = (rise_off - 436e-12) * 1e12
let settle_fall_ps = (fall_off - 1436e-12) * 1e12
let step_error_rise_mv = abs(high_at_ui - high_final) * 1e3
let step_error_fall_mv = abs(low_at_ui - low_final) * 1e3
let hold_error_rise_mv = abs(hold_high_at_ui - hold_high_final) * 1e3
let hold_error_fall_mv = abs(hold_low_at_ui - hold_low_final) * 1e3
let level_high_mv = high_final * 1e3
let level_low_mv = low_final * 1e3
let rail_min_v = vecmin(v(vdd_die))
if rise_outside > 0
  print settle_rise_ps
else
  echo "buffer: the output never left its 2 mV band after the rising step"
end
if fall_outside > 0
  print settle_fall_ps
else
  echo "buffer: the output never left its 2 mV band after the falling step"
end
print step_error_rise_mv
print step_error_fall_mv
print hold_error_rise_mv
print hold_error_fall_mv
print level_high_mv
print level_low_mv
print rail_at_rise
print rail_at_fall
print rail_min_v

* compression at +-150 mV out from the ramp, up and down averaged
let vid = 2 * v(sweepp, incm)
let vod = v(sweep_outp) - v(sweep_outn)
let slope_sum = 0
let vid_pos_sum = 0
let vid_neg_sum = 0
let k = 1
while k < length(t) - 1
  if t[k] < 150e-12
    let k = k + 1
    continue
  end
  if vid[k-1] < 0 and vid[k] >= 0
    let slope_sum = slope_sum + (vod[k+1] - vod[k-2]) / (vid[k+1] - vid[k-2])
  end
  if vid[k-1] > 0 and vid[k] <= 0
    let slope_sum = slope_sum + (vod[k+1] - vod[k-2]) / (vid[k+1] - vid[k-2])
  end
  if (vod[k-1] - 0.15) * (vod[k] - 0.15) < 0
    let vid_pos_sum = vid_pos_sum + vid[k-1] + (vid[k] - vid[k-1]) * (0.15 - vod[k-1]) / (vod[k] - vod[k-1])
  end
  if (vod[k-1] + 0.15) * (vod[k] + 0.15) < 0
    let vid_neg_sum = vid_neg_sum + vid[k-1] + (vid[k] - vid[k-1]) * (-0.15 - vod[k-1]) / (vod[k] - vod[k-1])
  end
  let k = k + 1
end
let slope_zero = slope_sum / 2
let compression_pos = 100 * (1 - 0.15 / (slope_zero * vid_pos_sum / 2))
let compression_neg = 100 * (1 - 0.15 / (slope_zero * abs(vid_neg_sum) / 2))
let gain_compression_pct = compression_pos
if compression_neg > compression_pos
  let gain_compression_pct = compression_neg
end
print gain_compression_pct
.endc

.end
