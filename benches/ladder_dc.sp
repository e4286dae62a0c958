* Reference ladder DC and trims

* tap load, one comparator reference gate and its wire
.subckt ladder_load p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vss
cp1 p1 vss 10f
cp2 p2 vss 10f
cp3 p3 vss 10f
cp4 p4 vss 10f
cp5 p5 vss 10f
cp6 p6 vss 10f
cp7 p7 vss 10f
cp8 p8 vss 10f
cp9 p9 vss 10f
cp10 p10 vss 10f
cp11 p11 vss 10f
cp12 p12 vss 10f
cp13 p13 vss 10f
cp14 p14 vss 10f
cp15 p15 vss 10f
cn1 n1 vss 10f
cn2 n2 vss 10f
cn3 n3 vss 10f
cn4 n4 vss 10f
cn5 n5 vss 10f
cn6 n6 vss 10f
cn7 n7 vss 10f
cn8 n8 vss 10f
cn9 n9 vss 10f
cn10 n10 vss 10f
cn11 n11 vss 10f
cn12 n12 vss 10f
cn13 n13 vss 10f
cn14 n14 vss 10f
cn15 n15 vss 10f
.ends

* kick from one comparator's reference gate at the start of evaluation
.subckt ladder_kick p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 kick
ckp1 p1 kick 2f
ckp2 p2 kick 2f
ckp3 p3 kick 2f
ckp4 p4 kick 2f
ckp5 p5 kick 2f
ckp6 p6 kick 2f
ckp7 p7 kick 2f
ckp8 p8 kick 2f
ckp9 p9 kick 2f
ckp10 p10 kick 2f
ckp11 p11 kick 2f
ckp12 p12 kick 2f
ckp13 p13 kick 2f
ckp14 p14 kick 2f
ckp15 p15 kick 2f
ckn1 n1 kick 2f
ckn2 n2 kick 2f
ckn3 n3 kick 2f
ckn4 n4 kick 2f
ckn5 n5 kick 2f
ckn6 n6 kick 2f
ckn7 n7 kick 2f
ckn8 n8 kick 2f
ckn9 n9 kick 2f
ckn10 n10 kick 2f
ckn11 n11 kick 2f
ckn12 n12 kick 2f
ckn13 n13 kick 2f
ckn14 n14 kick 2f
ckn15 n15 kick 2f
.ends

* supplies and references
vsupply vdd 0 {vdd}
vnominal vdd vdd_nominal 0
vcm vcm 0 0.28
vkick kick 0 pwl(0 0 1n 0 1.015n 0.7)

* nominal codes, ofs = 0 and gain = 64, lines tied as the logic decodes them
inominal 0 ibias_nominal {20u/rfac}
xnominal nom_p1 nom_p2 nom_p3 nom_p4 nom_p5 nom_p6 nom_p7 nom_p8 nom_p9 nom_p10
+ nom_p11 nom_p12 nom_p13 nom_p14 nom_p15
+ nom_n1 nom_n2 nom_n3 nom_n4 nom_n5 nom_n6 nom_n7 nom_n8 nom_n9 nom_n10
+ nom_n11 nom_n12 nom_n13 nom_n14 nom_n15
+ vcm 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd
+ 0 0 0 vdd vdd vdd ibias_nominal vdd_nominal 0 rx_ref_ladder
xnominal_load nom_p1 nom_p2 nom_p3 nom_p4 nom_p5 nom_p6 nom_p7 nom_p8 nom_p9 nom_p10
+ nom_p11 nom_p12 nom_p13 nom_p14 nom_p15
+ nom_n1 nom_n2 nom_n3 nom_n4 nom_n5 nom_n6 nom_n7 nom_n8 nom_n9 nom_n10
+ nom_n11 nom_n12 nom_n13 nom_n14 nom_n15 0 ladder_load
xnominal_kick nom_p1 nom_p2 nom_p3 nom_p4 nom_p5 nom_p6 nom_p7 nom_p8 nom_p9 nom_p10
+ nom_p11 nom_p12 nom_p13 nom_p14 nom_p15
+ nom_n1 nom_n2 nom_n3 nom_n4 nom_n5 nom_n6 nom_n7 nom_n8 nom_n9 nom_n10
+ nom_n11 nom_n12 nom_n13 nom_n14 nom_n15 kick ladder_kick

* offset +31, code 011111
iplus 0 ibias_plus {20u/rfac}
xplus plus_p1 plus_p2 plus_p3 plus_p4 plus_p5 plus_p6 plus_p7 plus_p8 plus_p9 plus_p10
+ plus_p11 plus_p12 plus_p13 plus_p14 plus_p15
+ plus_n1 plus_n2 plus_n3 plus_n4 plus_n5 plus_n6 plus_n7 plus_n8 plus_n9 plus_n10
+ plus_n11 plus_n12 plus_n13 plus_n14 plus_n15
+ vcm 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ vdd vdd vdd 0 0 0 ibias_plus vdd 0 rx_ref_ladder
xplus_load plus_p1 plus_p2 plus_p3 plus_p4 plus_p5 plus_p6 plus_p7 plus_p8 plus_p9 plus_p10
+ plus_p11 plus_p12 plus_p13 plus_p14 plus_p15
+ plus_n1 plus_n2 plus_n3 plus_n4 plus_n5 plus_n6 plus_n7 plus_n8 plus_n9 plus_n10
+ plus_n11 plus_n12 plus_n13 plus_n14 plus_n15 0 ladder_load

* offset -32, code 100000
iminus 0 ibias_minus {20u/rfac}
xminus minus_p1 minus_p2 minus_p3 minus_p4 minus_p5 minus_p6 minus_p7 minus_p8 minus_p9 minus_p10
+ minus_p11 minus_p12 minus_p13 minus_p14 minus_p15
+ minus_n1 minus_n2 minus_n3 minus_n4 minus_n5 minus_n6 minus_n7 minus_n8 minus_n9 minus_n10
+ minus_n11 minus_n12 minus_n13 minus_n14 minus_n15
+ vcm 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 vdd vdd vdd ibias_minus vdd 0 rx_ref_ladder
xminus_load minus_p1 minus_p2 minus_p3 minus_p4 minus_p5 minus_p6 minus_p7 minus_p8 minus_p9 minus_p10
+ minus_p11 minus_p12 minus_p13 minus_p14 minus_p15
+ minus_n1 minus_n2 minus_n3 minus_n4 minus_n5 minus_n6 minus_n7 minus_n8 minus_n9 minus_n10
+ minus_n11 minus_n12 minus_n13 minus_n14 minus_n15 0 ladder_load

* gain 127
ihigh 0 ibias_high {20u/rfac}
xhigh high_p1 high_p2 high_p3 high_p4 high_p5 high_p6 high_p7 high_p8 high_p9 high_p10
+ high_p11 high_p12 high_p13 high_p14 high_p15
+ high_n1 high_n2 high_n3 high_n4 high_n5 high_n6 high_n7 high_n8 high_n9 high_n10
+ high_n11 high_n12 high_n13 high_n14 high_n15
+ vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd
+ 0 0 0 vdd vdd vdd ibias_high vdd 0 rx_ref_ladder
xhigh_load high_p1 high_p2 high_p3 high_p4 high_p5 high_p6 high_p7 high_p8 high_p9 high_p10
+ high_p11 high_p12 high_p13 high_p14 high_p15
+ high_n1 high_n2 high_n3 high_n4 high_n5 high_n6 high_n7 high_n8 high_n9 high_n10
+ high_n11 high_n12 high_n13 high_n14 high_n15 0 ladder_load

* gain 0
ilow 0 ibias_low {20u/rfac}
xlow low_p1 low_p2 low_p3 low_p4 low_p5 low_p6 low_p7 low_p8 low_p9 low_p10
+ low_p11 low_p12 low_p13 low_p14 low_p15
+ low_n1 low_n2 low_n3 low_n4 low_n5 low_n6 low_n7 low_n8 low_n9 low_n10
+ low_n11 low_n12 low_n13 low_n14 low_n15
+ vcm vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd vdd vdd
+ 0 0 0 vdd vdd vdd ibias_low vdd 0 rx_ref_ladder
xlow_load low_p1 low_p2 low_p3 low_p4 low_p5 low_p6 low_p7 low_p8 low_p9 low_p10
+ low_p11 low_p12 low_p13 low_p14 low_p15
+ low_n1 low_n2 low_n3 low_n4 low_n5 low_n6 low_n7 low_n8 low_n9 low_n10
+ low_n11 low_n12 low_n13 low_n14 low_n15 0 ladder_load

.control
set num_threads=1
echo operating point of the five ladders
op

* collect refp_k - refn_k and the common mode of each instance
let diff = vector(15)
let common = vector(15)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let diff[$k - 1] = v(nom_p$k) - v(nom_n$k)
  let common[$k - 1] = (v(nom_p$k) + v(nom_n$k)) / 2 - v(vcm)
end
let span_nominal = diff[14] - diff[0]
let span_high = (v(high_p15) - v(high_n15)) - (v(high_p1) - v(high_n1))
let span_low = (v(low_p15) - v(low_n15)) - (v(low_p1) - v(low_n1))

* figures
let step = span_nominal / 14
let ideal = (vector(15) - 7) * step
let step_mv = step * 1e3
let step_error_mv = vecmax(abs(diff - ideal)) * 1e3
let cm_error_mv = vecmax(abs(common)) * 1e3
let iladder_ua = i(vnominal) * 1e6
let ofs_plus_mv = ((v(plus_p8) - v(plus_n8)) - diff[7]) * 1e3
let ofs_minus_mv = ((v(minus_p8) - v(minus_n8)) - diff[7]) * 1e3
let gain_plus_pct = (span_high / span_nominal - 1) * 100
let gain_minus_pct = (span_low / span_nominal - 1) * 100
print step_mv
print step_error_mv
print cm_error_mv
print iladder_ua
print ofs_plus_mv
print ofs_minus_mv
print gain_plus_pct
print gain_minus_pct

* kick of 1.4 fC on every tap, tap error 100 ps later
echo running kick transient
tran 1p 1.2n 0 1p
let before = (time gt 0.98n) * (time lt 0.99n)
let after = (time gt 1.11n) * (time lt 1.115n)
let kick_cm = vector(15)
let kick_diff = vector(15)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tap_diff = v(nom_p$k) - v(nom_n$k)
  let tap_common = (v(nom_p$k) + v(nom_n$k)) / 2
  let kick_diff[$k - 1] = mean(tap_diff * after) / mean(after) - mean(tap_diff * before) / mean(before)
  let kick_cm[$k - 1] = mean(tap_common * after) / mean(after) - mean(tap_common * before) / mean(before)
end
let kick_diff_mv = vecmax(abs(kick_diff)) * 1e3
let kick_cm_mv = vecmax(abs(kick_cm)) * 1e3
print kick_diff_mv
print kick_cm_mv
.endc
.end
