* Seaglass-rx lane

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

* termination and ESD at the pads
xterm padp padn vdd vss rx_term

* CTLE
xctle padp padn ctlep ctlen peak0 peak1 ictle vdd vss rx_ctle
cctlep ctlep vss {2f*cfac}
cctlen ctlen vss {2f*cfac}

* CML buffer to the four track-and-holds
xbuffer ctlep ctlen bufp bufn ibuf vdd vss rx_cml_buffer
cbufp bufp vss {8f*cfac}
cbufn bufn vss {8f*cfac}

* bias and ladder common mode
xbias iref ictle ibuf ilad0 ilad1 ilad2 ilad3 vcm vdd vss rx_bias
cictle ictle vss {2f*cfac}
cibuf ibuf vss {2f*cfac}
cilad0 ilad0 vss {2f*cfac}
cilad1 ilad1 vss {2f*cfac}
cilad2 ilad2 vss {2f*cfac}
cilad3 ilad3 vss {2f*cfac}
cvcm vcm vss {2f*cfac}

* slice 0
xclock0 ph0 ck0 ckb0 ckc0 vdd vss rx_clock_buffer
cck0 ck0 vss {8f*cfac*wire}
cckb0 ckb0 vss {8f*cfac*wire}
cckc0 ckc0 vss {8f*cfac*wire}
xadc0 bufp bufn ck0 ckb0 ck3 ckc0 vcm ilad0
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
+ code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8
+ code0_9 code0_10 code0_11 code0_12 code0_13 code0_14 code0_15 vdd vss rx_sub_adc

* slice 1
xclock1 ph1 ck1 ckb1 ckc1 vdd vss rx_clock_buffer
cck1 ck1 vss {8f*cfac*wire}
cckb1 ckb1 vss {8f*cfac*wire}
cckc1 ckc1 vss {8f*cfac*wire}
xadc1 bufp bufn ck1 ckb1 ck0 ckc1 vcm ilad1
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
+ code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8
+ code1_9 code1_10 code1_11 code1_12 code1_13 code1_14 code1_15 vdd vss rx_sub_adc

* slice 2
xclock2 ph2 ck2 ckb2 ckc2 vdd vss rx_clock_buffer
cck2 ck2 vss {8f*cfac*wire}
cckb2 ckb2 vss {8f*cfac*wire}
cckc2 ckc2 vss {8f*cfac*wire}
xadc2 bufp bufn ck2 ckb2 ck1 ckc2 vcm ilad2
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
+ code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8
+ code2_9 code2_10 code2_11 code2_12 code2_13 code2_14 code2_15 vdd vss rx_sub_adc

* slice 3
xclock3 ph3 ck3 ckb3 ckc3 vdd vss rx_clock_buffer
cck3 ck3 vss {8f*cfac*wire}
cckb3 ckb3 vss {8f*cfac*wire}
cckc3 ckc3 vss {8f*cfac*wire}
xadc3 bufp bufn ck3 ckb3 ck2 ckc3 vcm ilad3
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
+ code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8
+ code3_9 code3_10 code3_11 code3_12 code3_13 code3_14 code3_15 vdd vss rx_sub_adc

.ends rx_lane
