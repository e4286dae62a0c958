* Flash sub-ADC

.subckt rx_sub_adc inp inn ck ckb ckr ckc vcm ibias
+ gain_unit_n1 gain_unit_n2 gain_unit_n3 gain_unit_n4 gain_unit_n5 gain_unit_n6 gain_unit_n7
+ gain_unit_n8 gain_unit_n9 gain_unit_n10 gain_unit_n11 gain_unit_n12 gain_unit_n13 gain_unit_n14
+ gain_unit_n15
+ gain_bit_n0 gain_bit_n1 gain_bit_n2
+ offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6 offset_unit7
+ offset_unit_n1 offset_unit_n2 offset_unit_n3 offset_unit_n4 offset_unit_n5 offset_unit_n6
+ offset_unit_n7
+ offset_bit0 offset_bit1 offset_bit2 offset_bit_n0 offset_bit_n1 offset_bit_n2
+ code1 code2 code3 code4 code5 code6 code7 code8
+ code9 code10 code11 code12 code13 code14 code15 vdd vss

* track and hold
xhold inp inn ck ckb ckr holdp holdn vdd vss rx_track_hold
cholp holdp vss {6f*cfac*wire}
choln holdn vss {6f*cfac*wire}

* reference ladder
xladder refp1 refp2 refp3 refp4 refp5 refp6 refp7 refp8
+ refp9 refp10 refp11 refp12 refp13 refp14 refp15
+ refn1 refn2 refn3 refn4 refn5 refn6 refn7 refn8
+ refn9 refn10 refn11 refn12 refn13 refn14 refn15
+ vcm
+ gain_unit_n1 gain_unit_n2 gain_unit_n3 gain_unit_n4 gain_unit_n5 gain_unit_n6 gain_unit_n7
+ gain_unit_n8 gain_unit_n9 gain_unit_n10 gain_unit_n11 gain_unit_n12 gain_unit_n13 gain_unit_n14
+ gain_unit_n15
+ gain_bit_n0 gain_bit_n1 gain_bit_n2
+ offset_unit1 offset_unit2 offset_unit3 offset_unit4 offset_unit5 offset_unit6 offset_unit7
+ offset_unit_n1 offset_unit_n2 offset_unit_n3 offset_unit_n4 offset_unit_n5 offset_unit_n6
+ offset_unit_n7
+ offset_bit0 offset_bit1 offset_bit2 offset_bit_n0 offset_bit_n1 offset_bit_n2
+ ibias vdd vss rx_ref_ladder

* tap wiring
crefp1 refp1 vss {1f*cfac}
crefn1 refn1 vss {1f*cfac}
crefp2 refp2 vss {1f*cfac}
crefn2 refn2 vss {1f*cfac}
crefp3 refp3 vss {1f*cfac}
crefn3 refn3 vss {1f*cfac}
crefp4 refp4 vss {1f*cfac}
crefn4 refn4 vss {1f*cfac}
crefp5 refp5 vss {1f*cfac}
crefn5 refn5 vss {1f*cfac}
crefp6 refp6 vss {1f*cfac}
crefn6 refn6 vss {1f*cfac}
crefp7 refp7 vss {1f*cfac}
crefn7 refn7 vss {1f*cfac}
crefp8 refp8 vss {1f*cfac}
crefn8 refn8 vss {1f*cfac}
crefp9 refp9 vss {1f*cfac}
crefn9 refn9 vss {1f*cfac}
crefp10 refp10 vss {1f*cfac}
crefn10 refn10 vss {1f*cfac}
crefp11 refp11 vss {1f*cfac}
crefn11 refn11 vss {1f*cfac}
crefp12 refp12 vss {1f*cfac}
crefn12 refn12 vss {1f*cfac}
crefp13 refp13 vss {1f*cfac}
crefn13 refn13 vss {1f*cfac}
crefp14 refp14 vss {1f*cfac}
crefn14 refn14 vss {1f*cfac}
crefp15 refp15 vss {1f*cfac}
crefn15 refn15 vss {1f*cfac}

* comparators, threshold (k - 8) LSB
xcomp1 holdp holdn refp1 refn1 ckc code1 codeb1 vdd vss rx_comparator
xcomp2 holdp holdn refp2 refn2 ckc code2 codeb2 vdd vss rx_comparator
xcomp3 holdp holdn refp3 refn3 ckc code3 codeb3 vdd vss rx_comparator
xcomp4 holdp holdn refp4 refn4 ckc code4 codeb4 vdd vss rx_comparator
xcomp5 holdp holdn refp5 refn5 ckc code5 codeb5 vdd vss rx_comparator
xcomp6 holdp holdn refp6 refn6 ckc code6 codeb6 vdd vss rx_comparator
xcomp7 holdp holdn refp7 refn7 ckc code7 codeb7 vdd vss rx_comparator
xcomp8 holdp holdn refp8 refn8 ckc code8 codeb8 vdd vss rx_comparator
xcomp9 holdp holdn refp9 refn9 ckc code9 codeb9 vdd vss rx_comparator
xcomp10 holdp holdn refp10 refn10 ckc code10 codeb10 vdd vss rx_comparator
xcomp11 holdp holdn refp11 refn11 ckc code11 codeb11 vdd vss rx_comparator
xcomp12 holdp holdn refp12 refn12 ckc code12 codeb12 vdd vss rx_comparator
xcomp13 holdp holdn refp13 refn13 ckc code13 codeb13 vdd vss rx_comparator
xcomp14 holdp holdn refp14 refn14 ckc code14 codeb14 vdd vss rx_comparator
xcomp15 holdp holdn refp15 refn15 ckc code15 codeb15 vdd vss rx_comparator

.ends rx_sub_adc
