* Behavioural lane for the lane bench's own tests

* Ideal front end, switches and slicers standing in for the transistor lane;
* a test input only, never part of the IP.

.param behavioural_gain=2.8
.model hold_switch sw vt=0.35 vh=0.01 ron=50 roff=1e9

.subckt behavioural_sub_adc inp inn ph ckc
+ code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 vdd vss

* track and hold
sholdp inp holdp ph vss hold_switch
sholdn inn holdn ph vss hold_switch
cholp holdp vss 150f
choln holdn vss 150f

* slicers latched from the strobe until tracking starts again
bwindow window vss v = (v(ckc) > 0.35 && v(ph) < 0.35) ? v(vdd) : 0
bslice1 slice1 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(-0.140))*400))
slatch1 slice1 code1 window vss hold_switch
clatch1 code1 vss 5f
bslice2 slice2 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(-0.120))*400))
slatch2 slice2 code2 window vss hold_switch
clatch2 code2 vss 5f
bslice3 slice3 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(-0.100))*400))
slatch3 slice3 code3 window vss hold_switch
clatch3 code3 vss 5f
bslice4 slice4 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(-0.080))*400))
slatch4 slice4 code4 window vss hold_switch
clatch4 code4 vss 5f
bslice5 slice5 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(-0.060))*400))
slatch5 slice5 code5 window vss hold_switch
clatch5 code5 vss 5f
bslice6 slice6 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(-0.040))*400))
slatch6 slice6 code6 window vss hold_switch
clatch6 code6 vss 5f
bslice7 slice7 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(-0.020))*400))
slatch7 slice7 code7 window vss hold_switch
clatch7 code7 vss 5f
bslice8 slice8 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.000))*400))
slatch8 slice8 code8 window vss hold_switch
clatch8 code8 vss 5f
bslice9 slice9 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.020))*400))
slatch9 slice9 code9 window vss hold_switch
clatch9 code9 vss 5f
bslice10 slice10 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.040))*400))
slatch10 slice10 code10 window vss hold_switch
clatch10 code10 vss 5f
bslice11 slice11 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.060))*400))
slatch11 slice11 code11 window vss hold_switch
clatch11 code11 vss 5f
bslice12 slice12 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.080))*400))
slatch12 slice12 code12 window vss hold_switch
clatch12 code12 vss 5f
bslice13 slice13 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.100))*400))
slatch13 slice13 code13 window vss hold_switch
clatch13 code13 vss 5f
bslice14 slice14 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.120))*400))
slatch14 slice14 code14 window vss hold_switch
clatch14 code14 vss 5f
bslice15 slice15 vss v = v(vdd)*0.5*(1+tanh((v(holdp)-v(holdn)-(0.140))*400))
slatch15 slice15 code15 window vss hold_switch
clatch15 code15 vss 5f
.ends behavioural_sub_adc

.subckt rx_lane padp padn ph0 ph1 ph2 ph3 iref peak0 peak1
+ adc0_gain_unit_n1 adc0_gain_unit_n2 adc0_gain_unit_n3 adc0_gain_unit_n4 adc0_gain_unit_n5
+ adc0_gain_unit_n6 adc0_gain_unit_n7 adc0_gain_unit_n8 adc0_gain_unit_n9 adc0_gain_unit_n10
+ adc0_gain_unit_n11 adc0_gain_unit_n12 adc0_gain_unit_n13 adc0_gain_unit_n14 adc0_gain_unit_n15
+ adc0_gain_bit_n0 adc0_gain_bit_n1 adc0_gain_bit_n2
+ adc0_offset_unit1 adc0_offset_unit2 adc0_offset_unit3 adc0_offset_unit4 adc0_offset_unit5
+ adc0_offset_unit6 adc0_offset_unit7
+ adc0_offset_unit_n1 adc0_offset_unit_n2 adc0_offset_unit_n3 adc0_offset_unit_n4
+ adc0_offset_unit_n5 adc0_offset_unit_n6 adc0_offset_unit_n7
+ adc0_offset_bit0 adc0_offset_bit1 adc0_offset_bit2 adc0_offset_bit_n0 adc0_offset_bit_n1
+ adc0_offset_bit_n2
+ adc1_gain_unit_n1 adc1_gain_unit_n2 adc1_gain_unit_n3 adc1_gain_unit_n4 adc1_gain_unit_n5
+ adc1_gain_unit_n6 adc1_gain_unit_n7 adc1_gain_unit_n8 adc1_gain_unit_n9 adc1_gain_unit_n10
+ adc1_gain_unit_n11 adc1_gain_unit_n12 adc1_gain_unit_n13 adc1_gain_unit_n14 adc1_gain_unit_n15
+ adc1_gain_bit_n0 adc1_gain_bit_n1 adc1_gain_bit_n2
+ adc1_offset_unit1 adc1_offset_unit2 adc1_offset_unit3 adc1_offset_unit4 adc1_offset_unit5
+ adc1_offset_unit6 adc1_offset_unit7
+ adc1_offset_unit_n1 adc1_offset_unit_n2 adc1_offset_unit_n3 adc1_offset_unit_n4
+ adc1_offset_unit_n5 adc1_offset_unit_n6 adc1_offset_unit_n7
+ adc1_offset_bit0 adc1_offset_bit1 adc1_offset_bit2 adc1_offset_bit_n0 adc1_offset_bit_n1
+ adc1_offset_bit_n2
+ adc2_gain_unit_n1 adc2_gain_unit_n2 adc2_gain_unit_n3 adc2_gain_unit_n4 adc2_gain_unit_n5
+ adc2_gain_unit_n6 adc2_gain_unit_n7 adc2_gain_unit_n8 adc2_gain_unit_n9 adc2_gain_unit_n10
+ adc2_gain_unit_n11 adc2_gain_unit_n12 adc2_gain_unit_n13 adc2_gain_unit_n14 adc2_gain_unit_n15
+ adc2_gain_bit_n0 adc2_gain_bit_n1 adc2_gain_bit_n2
+ adc2_offset_unit1 adc2_offset_unit2 adc2_offset_unit3 adc2_offset_unit4 adc2_offset_unit5
+ adc2_offset_unit6 adc2_offset_unit7
+ adc2_offset_unit_n1 adc2_offset_unit_n2 adc2_offset_unit_n3 adc2_offset_unit_n4
+ adc2_offset_unit_n5 adc2_offset_unit_n6 adc2_offset_unit_n7
+ adc2_offset_bit0 adc2_offset_bit1 adc2_offset_bit2 adc2_offset_bit_n0 adc2_offset_bit_n1
+ adc2_offset_bit_n2
+ adc3_gain_unit_n1 adc3_gain_unit_n2 adc3_gain_unit_n3 adc3_gain_unit_n4 adc3_gain_unit_n5
+ adc3_gain_unit_n6 adc3_gain_unit_n7 adc3_gain_unit_n8 adc3_gain_unit_n9 adc3_gain_unit_n10
+ adc3_gain_unit_n11 adc3_gain_unit_n12 adc3_gain_unit_n13 adc3_gain_unit_n14 adc3_gain_unit_n15
+ adc3_gain_bit_n0 adc3_gain_bit_n1 adc3_gain_bit_n2
+ adc3_offset_unit1 adc3_offset_unit2 adc3_offset_unit3 adc3_offset_unit4 adc3_offset_unit5
+ adc3_offset_unit6 adc3_offset_unit7
+ adc3_offset_unit_n1 adc3_offset_unit_n2 adc3_offset_unit_n3 adc3_offset_unit_n4
+ adc3_offset_unit_n5 adc3_offset_unit_n6 adc3_offset_unit_n7
+ adc3_offset_bit0 adc3_offset_bit1 adc3_offset_bit2 adc3_offset_bit_n0 adc3_offset_bit_n1
+ adc3_offset_bit_n2
+ code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8
+ code0_9 code0_10 code0_11 code0_12 code0_13 code0_14 code0_15
+ code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8
+ code1_9 code1_10 code1_11 code1_12 code1_13 code1_14 code1_15
+ code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8
+ code2_9 code2_10 code2_11 code2_12 code2_13 code2_14 code2_15
+ code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8
+ code3_9 code3_10 code3_11 code3_12 code3_13 code3_14 code3_15
+ vdd vss

* termination to a 0.45 V center tap
rtermp padp center 50
rtermn padn center 50
vcenter center vss 0.45

* front end: passive peaking of 7.5 dB at 4 GHz, gain, one pole of 16 GHz
bdifference difference vss v = v(padp)-v(padn)
rzero difference equalised 300
czero difference equalised 354f
rshunt equalised vss 100
bfrontp rawp vss v = 0.28 + behavioural_gain*v(equalised)/2
bfrontn rawn vss v = 0.28 - behavioural_gain*v(equalised)/2
rpolep rawp bufp 100
rpolen rawn bufn 100
cpolep bufp vss 100f
cpolen bufn vss 100f

* supply load of 10 mA at 0.7 V
rsupply vdd vss 70
riref iref vss 10k

* slice 0, strobe 20 ps after the sampling edge
bstrobe0 strobe0 vss v = v(vdd) - v(ph0)
rstrobe0 strobe0 ckc0 1k
cstrobe0 ckc0 vss 20f
xadc0 bufp bufn ph0 ckc0
+ code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 code0_10 code0_11 code0_12 code0_13 code0_14 code0_15 vdd vss behavioural_sub_adc

* slice 1, strobe 20 ps after the sampling edge
bstrobe1 strobe1 vss v = v(vdd) - v(ph1)
rstrobe1 strobe1 ckc1 1k
cstrobe1 ckc1 vss 20f
xadc1 bufp bufn ph1 ckc1
+ code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9 code1_10 code1_11 code1_12 code1_13 code1_14 code1_15 vdd vss behavioural_sub_adc

* slice 2, strobe 20 ps after the sampling edge
bstrobe2 strobe2 vss v = v(vdd) - v(ph2)
rstrobe2 strobe2 ckc2 1k
cstrobe2 ckc2 vss 20f
xadc2 bufp bufn ph2 ckc2
+ code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9 code2_10 code2_11 code2_12 code2_13 code2_14 code2_15 vdd vss behavioural_sub_adc

* slice 3, strobe 20 ps after the sampling edge
bstrobe3 strobe3 vss v = v(vdd) - v(ph3)
rstrobe3 strobe3 ckc3 1k
cstrobe3 ckc3 vss 20f
xadc3 bufp bufn ph3 ckc3
+ code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9 code3_10 code3_11 code3_12 code3_13 code3_14 code3_15 vdd vss behavioural_sub_adc

.ends rx_lane
