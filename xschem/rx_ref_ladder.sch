v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -840 -760 0 0 0.6 0.6 {}
C {opin.sym} -800 -700 0 0 {name=p1 lab=refp[1:15]}
C {opin.sym} -800 -680 0 0 {name=p2 lab=refn[1:15]}
C {ipin.sym} -800 -660 0 0 {name=p3 lab=vcm}
C {ipin.sym} -800 -640 0 0 {name=p4 lab=gain_unit_n[1:15]}
C {ipin.sym} -800 -620 0 0 {name=p5 lab=gain_bit_n[0:2]}
C {ipin.sym} -800 -600 0 0 {name=p6 lab=offset_unit[1:7]}
C {ipin.sym} -800 -580 0 0 {name=p7 lab=offset_unit_n[1:7]}
C {ipin.sym} -800 -560 0 0 {name=p8 lab=offset_bit[0:2]}
C {ipin.sym} -800 -540 0 0 {name=p9 lab=offset_bit_n[0:2]}
C {ipin.sym} -800 -520 0 0 {name=p10 lab=ibias}
C {iopin.sym} -800 -500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -800 -480 0 0 {name=p12 lab=vss}
T {Trim lines come segmented from the logic, so the ladder holds no decoder.} -840 -430 0 0 0.3 0.3 {}
T {gain_unit_n and gain_bit_n are active low. Each offset line comes with its complement.} -840 -400 0 0 0.3 0.3 {}
T {Bias} -40 -1050 0 0 0.6 0.6 {}
T {ibias diode with 100 mV of degeneration, every source is a ratio of it} -40 -1015 0 0 0.3 0.3 {}
C {nfet.sym} 0 -900 0 0 {name=M1 model=nmos_rvt nfin=4 nf=80 m=1}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=ibias_source}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vss}
T {80 units of 0.25 uA, 4 fins each} -30 -855 0 0 0.2 0.2 {}
C {res.sym} 0 -700 0 0 {name=R1 value="\{400k*rfac/80\}" m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l5 lab=ibias_source}
C {lab_pin.sym} 0 -670 0 1 {name=l6 lab=vss}
C {nfet.sym} 340 -900 0 0 {name=M2 model=nmos_rvt nfin=4 nf=8 m=1}
C {lab_pin.sym} 360 -930 0 1 {name=l7 lab=offset_bias}
C {lab_pin.sym} 320 -900 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 360 -870 0 1 {name=l9 lab=offset_bias_sink}
C {lab_pin.sym} 360 -900 0 1 {name=l10 lab=vss}
T {2 uA} 310 -855 0 0 0.2 0.2 {}
C {res.sym} 340 -700 0 0 {name=R2 value="\{400k*rfac/8\}" m=1}
C {lab_pin.sym} 340 -730 0 1 {name=l11 lab=offset_bias_sink}
C {lab_pin.sym} 340 -670 0 1 {name=l12 lab=vss}
C {pfet.sym} 680 -900 0 0 {name=M3 model=pmos_rvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 700 -870 0 1 {name=l13 lab=offset_bias}
C {lab_pin.sym} 660 -900 0 0 {name=l14 lab=offset_bias}
C {lab_pin.sym} 700 -930 0 1 {name=l15 lab=offset_bias_source}
C {lab_pin.sym} 700 -900 0 1 {name=l16 lab=vdd}
T {8 offset units, 150 mV drop} 650 -855 0 0 0.2 0.2 {}
C {res.sym} 680 -700 0 0 {name=R3 value="\{600k*rfac/8\}" m=1}
C {lab_pin.sym} 680 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -670 0 1 {name=l18 lab=offset_bias_source}
C {nfet.sym} 1020 -900 0 0 {name=M4 model=nmos_rvt nfin=4 nf=12 m=1}
C {lab_pin.sym} 1040 -930 0 1 {name=l19 lab=gain_bias_drain}
C {lab_pin.sym} 1000 -900 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 1040 -870 0 1 {name=l21 lab=gain_bias_sink}
C {lab_pin.sym} 1040 -900 0 1 {name=l22 lab=vss}
T {3 uA} 990 -855 0 0 0.2 0.2 {}
C {res.sym} 1020 -700 0 0 {name=R4 value="\{33.3k*rfac\}" m=1}
C {lab_pin.sym} 1020 -730 0 1 {name=l23 lab=gain_bias}
C {lab_pin.sym} 1020 -670 0 1 {name=l24 lab=gain_bias_drain}
T {drops 100 mV so the mirror drain sits near the ibias diode} 990 -655 0 0 0.2 0.2 {}
C {res.sym} 1360 -700 0 0 {name=R5 value="\{400k*rfac/12\}" m=1}
C {lab_pin.sym} 1360 -730 0 1 {name=l25 lab=gain_bias_sink}
C {lab_pin.sym} 1360 -670 0 1 {name=l26 lab=vss}
C {pfet.sym} 1360 -900 0 0 {name=M5 model=pmos_rvt nfin=4 nf=160 m=1}
C {lab_pin.sym} 1380 -870 0 1 {name=l27 lab=gain_bias}
C {lab_pin.sym} 1340 -900 0 0 {name=l28 lab=gain_bias}
C {lab_pin.sym} 1380 -930 0 1 {name=l29 lab=gain_bias_source}
C {lab_pin.sym} 1380 -900 0 1 {name=l30 lab=vdd}
T {20 gain units, 100 mV drop} 1330 -855 0 0 0.2 0.2 {}
C {res.sym} 1700 -700 0 0 {name=R6 value="\{666.7k*rfac/20\}" m=1}
C {lab_pin.sym} 1700 -730 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1700 -670 0 1 {name=l32 lab=gain_bias_source}
C {nfet.sym} 2040 -900 0 0 {name=M6 model=nmos_rvt nfin=4 nf=8 m=1}
C {lab_pin.sym} 2060 -930 0 1 {name=l33 lab=ota_bias}
C {lab_pin.sym} 2020 -900 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 2060 -870 0 1 {name=l35 lab=ota_bias_sink}
C {lab_pin.sym} 2060 -900 0 1 {name=l36 lab=vss}
T {2 uA} 2010 -855 0 0 0.2 0.2 {}
C {res.sym} 2040 -700 0 0 {name=R7 value="\{400k*rfac/8\}" m=1}
C {lab_pin.sym} 2040 -730 0 1 {name=l37 lab=ota_bias_sink}
C {lab_pin.sym} 2040 -670 0 1 {name=l38 lab=vss}
C {pfet.sym} 2380 -900 0 0 {name=M7 model=pmos_rvt nfin=4 nf=16 m=1}
C {lab_pin.sym} 2400 -870 0 1 {name=l39 lab=ota_bias}
C {lab_pin.sym} 2360 -900 0 0 {name=l40 lab=ota_bias}
C {lab_pin.sym} 2400 -930 0 1 {name=l41 lab=ota_bias_source}
C {lab_pin.sym} 2400 -900 0 1 {name=l42 lab=vdd}
T {tail reference, 100 mV drop} 2350 -855 0 0 0.2 0.2 {}
C {res.sym} 2380 -700 0 0 {name=R8 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 2380 -730 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2380 -670 0 1 {name=l44 lab=ota_bias_source}
T {P string} -40 -130 0 0 0.6 0.6 {}
T {16 x 200 ohm at 50 uA, 10 mV a segment, 500 fF on every tap} -40 -95 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=RSP[1:16] value="\{200*rfac\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l45 lab=p_top,refp[15:1]}
C {lab_pin.sym} 0 30 0 1 {name=l46 lab=refp[15:1],p_bottom}
C {capa.sym} 340 0 0 0 {name=CTP[1:15] value="\{500f*cfac\}" m=1}
C {lab_pin.sym} 340 -30 0 1 {name=l47 lab=refp[1:15]}
C {lab_pin.sym} 340 30 0 1 {name=l48 lab=vss}
T {a 1.4 fC kick moves a tap 2.7 mV} 310 45 0 0 0.2 0.2 {}
C {res.sym} 680 0 0 0 {name=RPSENSE value="\{2.5k*rfac\}" m=1}
C {lab_pin.sym} 680 -30 0 1 {name=l49 lab=refp[8]}
C {lab_pin.sym} 680 30 0 1 {name=l50 lab=p_sense}
T {0.625 mV per 0.25 uA unit} 650 45 0 0 0.2 0.2 {}
T {P midpoint loop} -40 270 0 0 0.6 0.6 {}
T {holds the sense node at vcm by steering the bottom sink, no current from vcm} -40 305 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=MPTAIL model=pmos_rvt nfin=4 nf=16 m=1}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=p_tail}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=ota_bias}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=p_tail_source}
C {lab_pin.sym} 20 400 0 1 {name=l54 lab=vdd}
T {2 uA, degenerated so the load drop holds} -30 445 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=RPTAIL value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 0 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l56 lab=p_tail_source}
C {pfet.sym} 340 400 0 0 {name=MPSENSE model=pmos_lvt nfin=4 nf=64 m=1}
C {lab_pin.sym} 360 430 0 1 {name=l57 lab=p_mirror}
C {lab_pin.sym} 320 400 0 0 {name=l58 lab=p_sense}
C {lab_pin.sym} 360 370 0 1 {name=l59 lab=p_tail}
C {lab_pin.sym} 360 400 0 1 {name=l60 lab=vdd}
T {256 fins, 2.4 mV sigma per device} 310 445 0 0 0.2 0.2 {}
C {pfet.sym} 680 400 0 0 {name=MPVCM model=pmos_lvt nfin=4 nf=64 m=1}
C {lab_pin.sym} 700 430 0 1 {name=l61 lab=p_drive}
C {lab_pin.sym} 660 400 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 700 370 0 1 {name=l63 lab=p_tail}
C {lab_pin.sym} 700 400 0 1 {name=l64 lab=vdd}
C {nfet.sym} 1020 400 0 0 {name=MPMIRROR model=nmos_slvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l65 lab=p_mirror}
C {lab_pin.sym} 1000 400 0 0 {name=l66 lab=p_mirror}
C {lab_pin.sym} 1040 430 0 1 {name=l67 lab=p_mirror_source}
C {lab_pin.sym} 1040 400 0 1 {name=l68 lab=vss}
T {130 mV drop matches the sink gate} 990 445 0 0 0.2 0.2 {}
C {res.sym} 1020 600 0 0 {name=RPMIRROR value="\{130k*rfac\}" m=1}
C {lab_pin.sym} 1020 570 0 1 {name=l69 lab=p_mirror_source}
C {lab_pin.sym} 1020 630 0 1 {name=l70 lab=vss}
C {nfet.sym} 1360 400 0 0 {name=MPDRIVE model=nmos_slvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 1380 370 0 1 {name=l71 lab=p_drive}
C {lab_pin.sym} 1340 400 0 0 {name=l72 lab=p_mirror}
C {lab_pin.sym} 1380 430 0 1 {name=l73 lab=p_drive_source}
C {lab_pin.sym} 1380 400 0 1 {name=l74 lab=vss}
C {res.sym} 1360 600 0 0 {name=RPDRIVE value="\{130k*rfac\}" m=1}
C {lab_pin.sym} 1360 570 0 1 {name=l75 lab=p_drive_source}
C {lab_pin.sym} 1360 630 0 1 {name=l76 lab=vss}
C {nfet.sym} 1700 400 0 0 {name=MPBOTTOM model=nmos_lvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 1720 370 0 1 {name=l77 lab=p_bottom}
C {lab_pin.sym} 1680 400 0 0 {name=l78 lab=p_drive}
C {lab_pin.sym} 1720 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l80 lab=vss}
T {128 fins, 0.13 V of headroom at 60 uA} 1670 445 0 0 0.2 0.2 {}
C {capa.sym} 2040 400 0 0 {name=CPMILLER value="\{1p*cfac\}" m=1}
C {lab_pin.sym} 2040 370 0 1 {name=l81 lab=p_drive}
C {lab_pin.sym} 2040 430 0 1 {name=l82 lab=p_bottom}
T {1 pF, about 60 deg with 7.5 pF of taps} 2010 445 0 0 0.2 0.2 {}
T {P gain DAC} -40 770 0 0 0.6 0.6 {}
T {0.15 uA units of 32 fins, 100 mV degeneration, 0.3 % a unit} -40 805 0 0 0.3 0.3 {}
C {pfet.sym} 0 900 0 0 {name=MPFIXED model=pmos_rvt nfin=4 nf=2090 m=1}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=p_top}
C {lab_pin.sym} -20 900 0 0 {name=l84 lab=gain_bias}
C {lab_pin.sym} 20 870 0 1 {name=l85 lab=p_fixed_source}
C {lab_pin.sym} 20 900 0 1 {name=l86 lab=vdd}
T {fixed 80.8 %, 3 % under 269.33 units to centre the simulated step} -30 945 0 0 0.2 0.2 {}
C {res.sym} 0 1100 0 0 {name=RPFIXED value="\{666.7k*rfac/269.33\}" m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 0 1130 0 1 {name=l88 lab=p_fixed_source}
C {res.sym} 340 1100 0 0 {name=RPGAIN[1:15] value="\{666.7k*rfac/8\}" m=1}
C {lab_pin.sym} 340 1070 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 340 1130 0 1 {name=l90 lab=p_gain_unit_source[1:15]}
C {pfet.sym} 340 900 0 0 {name=MPGAIN[1:15] model=pmos_rvt nfin=4 nf=64 m=1}
C {lab_pin.sym} 360 930 0 1 {name=l91 lab=p_gain_unit_drain[1:15]}
C {lab_pin.sym} 320 900 0 0 {name=l92 lab=gain_bias}
C {lab_pin.sym} 360 870 0 1 {name=l93 lab=p_gain_unit_source[1:15]}
C {lab_pin.sym} 360 900 0 1 {name=l94 lab=vdd}
T {15 unary cells of 8 units} 310 945 0 0 0.2 0.2 {}
C {pfet.sym} 680 900 0 0 {name=MPGAINSW[1:15] model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 700 930 0 1 {name=l95 lab=p_top}
C {lab_pin.sym} 660 900 0 0 {name=l96 lab=gain_unit_n[1:15]}
C {lab_pin.sym} 700 870 0 1 {name=l97 lab=p_gain_unit_drain[1:15]}
C {lab_pin.sym} 700 900 0 1 {name=l98 lab=vdd}
C {res.sym} 1020 1300 0 0 {name=RPGAINBIT0 value="\{666.7k*rfac/1\}" m=1}
C {lab_pin.sym} 1020 1270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1020 1330 0 1 {name=l100 lab=p_gain_bit_source[0]}
C {pfet.sym} 1020 900 0 0 {name=MPGAINBIT0 model=pmos_rvt nfin=4 nf=8 m=1}
C {lab_pin.sym} 1040 930 0 1 {name=l101 lab=p_gain_bit_drain[0]}
C {lab_pin.sym} 1000 900 0 0 {name=l102 lab=gain_bias}
C {lab_pin.sym} 1040 870 0 1 {name=l103 lab=p_gain_bit_source[0]}
C {lab_pin.sym} 1040 900 0 1 {name=l104 lab=vdd}
T {1 unit} 990 945 0 0 0.2 0.2 {}
C {pfet.sym} 1020 1100 0 0 {name=MPGAINBITSW0 model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 1040 1130 0 1 {name=l105 lab=p_top}
C {lab_pin.sym} 1000 1100 0 0 {name=l106 lab=gain_bit_n[0]}
C {lab_pin.sym} 1040 1070 0 1 {name=l107 lab=p_gain_bit_drain[0]}
C {lab_pin.sym} 1040 1100 0 1 {name=l108 lab=vdd}
C {res.sym} 1360 1300 0 0 {name=RPGAINBIT1 value="\{666.7k*rfac/2\}" m=1}
C {lab_pin.sym} 1360 1270 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1360 1330 0 1 {name=l110 lab=p_gain_bit_source[1]}
C {pfet.sym} 1360 900 0 0 {name=MPGAINBIT1 model=pmos_rvt nfin=4 nf=16 m=1}
C {lab_pin.sym} 1380 930 0 1 {name=l111 lab=p_gain_bit_drain[1]}
C {lab_pin.sym} 1340 900 0 0 {name=l112 lab=gain_bias}
C {lab_pin.sym} 1380 870 0 1 {name=l113 lab=p_gain_bit_source[1]}
C {lab_pin.sym} 1380 900 0 1 {name=l114 lab=vdd}
T {2 units} 1330 945 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1100 0 0 {name=MPGAINBITSW1 model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 1380 1130 0 1 {name=l115 lab=p_top}
C {lab_pin.sym} 1340 1100 0 0 {name=l116 lab=gain_bit_n[1]}
C {lab_pin.sym} 1380 1070 0 1 {name=l117 lab=p_gain_bit_drain[1]}
C {lab_pin.sym} 1380 1100 0 1 {name=l118 lab=vdd}
C {res.sym} 1700 1300 0 0 {name=RPGAINBIT2 value="\{666.7k*rfac/4\}" m=1}
C {lab_pin.sym} 1700 1270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1700 1330 0 1 {name=l120 lab=p_gain_bit_source[2]}
C {pfet.sym} 1700 900 0 0 {name=MPGAINBIT2 model=pmos_rvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 1720 930 0 1 {name=l121 lab=p_gain_bit_drain[2]}
C {lab_pin.sym} 1680 900 0 0 {name=l122 lab=gain_bias}
C {lab_pin.sym} 1720 870 0 1 {name=l123 lab=p_gain_bit_source[2]}
C {lab_pin.sym} 1720 900 0 1 {name=l124 lab=vdd}
T {4 units} 1670 945 0 0 0.2 0.2 {}
C {pfet.sym} 1700 1100 0 0 {name=MPGAINBITSW2 model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 1720 1130 0 1 {name=l125 lab=p_top}
C {lab_pin.sym} 1680 1100 0 0 {name=l126 lab=gain_bit_n[2]}
C {lab_pin.sym} 1720 1070 0 1 {name=l127 lab=p_gain_bit_drain[2]}
C {lab_pin.sym} 1720 1100 0 1 {name=l128 lab=vdd}
T {P offset DAC} -40 1470 0 0 0.6 0.6 {}
T {0.25 uA units of 16 fins, 150 mV degeneration, steered between midpoint and sense node} -40 1505 0 0 0.3 0.3 {}
C {res.sym} 0 1800 0 0 {name=RPOFS[1:7] value="\{600k*rfac/8\}" m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 0 1830 0 1 {name=l130 lab=p_offset_unit_source[1:7]}
C {pfet.sym} 0 1600 0 0 {name=MPOFS[1:7] model=pmos_rvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=p_offset_unit_drain[1:7]}
C {lab_pin.sym} -20 1600 0 0 {name=l132 lab=offset_bias}
C {lab_pin.sym} 20 1570 0 1 {name=l133 lab=p_offset_unit_source[1:7]}
C {lab_pin.sym} 20 1600 0 1 {name=l134 lab=vdd}
T {7 unary cells of 8 units} -30 1645 0 0 0.2 0.2 {}
C {pfet.sym} 340 1600 0 0 {name=MPOFSON[1:7] model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 360 1630 0 1 {name=l135 lab=refp[8]}
C {lab_pin.sym} 320 1600 0 0 {name=l136 lab=offset_unit_n[1:7]}
C {lab_pin.sym} 360 1570 0 1 {name=l137 lab=p_offset_unit_drain[1:7]}
C {lab_pin.sym} 360 1600 0 1 {name=l138 lab=vdd}
C {pfet.sym} 680 1600 0 0 {name=MPOFSOFF[1:7] model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 700 1630 0 1 {name=l139 lab=p_sense}
C {lab_pin.sym} 660 1600 0 0 {name=l140 lab=offset_unit[1:7]}
C {lab_pin.sym} 700 1570 0 1 {name=l141 lab=p_offset_unit_drain[1:7]}
C {lab_pin.sym} 700 1600 0 1 {name=l142 lab=vdd}
C {res.sym} 1020 2000 0 0 {name=RPOFSBIT0 value="\{600k*rfac/1\}" m=1}
C {lab_pin.sym} 1020 1970 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1020 2030 0 1 {name=l144 lab=p_offset_bit_source[0]}
C {pfet.sym} 1020 1600 0 0 {name=MPOFSBIT0 model=pmos_rvt nfin=4 nf=4 m=1}
C {lab_pin.sym} 1040 1630 0 1 {name=l145 lab=p_offset_bit_drain[0]}
C {lab_pin.sym} 1000 1600 0 0 {name=l146 lab=offset_bias}
C {lab_pin.sym} 1040 1570 0 1 {name=l147 lab=p_offset_bit_source[0]}
C {lab_pin.sym} 1040 1600 0 1 {name=l148 lab=vdd}
T {1 unit} 990 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1020 1800 0 0 {name=MPOFSBITON0 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1040 1830 0 1 {name=l149 lab=refp[8]}
C {lab_pin.sym} 1000 1800 0 0 {name=l150 lab=offset_bit_n[0]}
C {lab_pin.sym} 1040 1770 0 1 {name=l151 lab=p_offset_bit_drain[0]}
C {lab_pin.sym} 1040 1800 0 1 {name=l152 lab=vdd}
C {pfet.sym} 1190 1800 0 0 {name=MPOFSBITOFF0 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1210 1830 0 1 {name=l153 lab=p_sense}
C {lab_pin.sym} 1170 1800 0 0 {name=l154 lab=offset_bit[0]}
C {lab_pin.sym} 1210 1770 0 1 {name=l155 lab=p_offset_bit_drain[0]}
C {lab_pin.sym} 1210 1800 0 1 {name=l156 lab=vdd}
C {res.sym} 1360 2000 0 0 {name=RPOFSBIT1 value="\{600k*rfac/2\}" m=1}
C {lab_pin.sym} 1360 1970 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1360 2030 0 1 {name=l158 lab=p_offset_bit_source[1]}
C {pfet.sym} 1360 1600 0 0 {name=MPOFSBIT1 model=pmos_rvt nfin=4 nf=8 m=1}
C {lab_pin.sym} 1380 1630 0 1 {name=l159 lab=p_offset_bit_drain[1]}
C {lab_pin.sym} 1340 1600 0 0 {name=l160 lab=offset_bias}
C {lab_pin.sym} 1380 1570 0 1 {name=l161 lab=p_offset_bit_source[1]}
C {lab_pin.sym} 1380 1600 0 1 {name=l162 lab=vdd}
T {2 units} 1330 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1800 0 0 {name=MPOFSBITON1 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1380 1830 0 1 {name=l163 lab=refp[8]}
C {lab_pin.sym} 1340 1800 0 0 {name=l164 lab=offset_bit_n[1]}
C {lab_pin.sym} 1380 1770 0 1 {name=l165 lab=p_offset_bit_drain[1]}
C {lab_pin.sym} 1380 1800 0 1 {name=l166 lab=vdd}
C {pfet.sym} 1530 1800 0 0 {name=MPOFSBITOFF1 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1550 1830 0 1 {name=l167 lab=p_sense}
C {lab_pin.sym} 1510 1800 0 0 {name=l168 lab=offset_bit[1]}
C {lab_pin.sym} 1550 1770 0 1 {name=l169 lab=p_offset_bit_drain[1]}
C {lab_pin.sym} 1550 1800 0 1 {name=l170 lab=vdd}
C {res.sym} 1700 2000 0 0 {name=RPOFSBIT2 value="\{600k*rfac/4\}" m=1}
C {lab_pin.sym} 1700 1970 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1700 2030 0 1 {name=l172 lab=p_offset_bit_source[2]}
C {pfet.sym} 1700 1600 0 0 {name=MPOFSBIT2 model=pmos_rvt nfin=4 nf=16 m=1}
C {lab_pin.sym} 1720 1630 0 1 {name=l173 lab=p_offset_bit_drain[2]}
C {lab_pin.sym} 1680 1600 0 0 {name=l174 lab=offset_bias}
C {lab_pin.sym} 1720 1570 0 1 {name=l175 lab=p_offset_bit_source[2]}
C {lab_pin.sym} 1720 1600 0 1 {name=l176 lab=vdd}
T {4 units} 1670 1645 0 0 0.2 0.2 {}
C {pfet.sym} 1700 1800 0 0 {name=MPOFSBITON2 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1720 1830 0 1 {name=l177 lab=refp[8]}
C {lab_pin.sym} 1680 1800 0 0 {name=l178 lab=offset_bit_n[2]}
C {lab_pin.sym} 1720 1770 0 1 {name=l179 lab=p_offset_bit_drain[2]}
C {lab_pin.sym} 1720 1800 0 1 {name=l180 lab=vdd}
C {pfet.sym} 1870 1800 0 0 {name=MPOFSBITOFF2 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1890 1830 0 1 {name=l181 lab=p_sense}
C {lab_pin.sym} 1850 1800 0 0 {name=l182 lab=offset_bit[2]}
C {lab_pin.sym} 1890 1770 0 1 {name=l183 lab=p_offset_bit_drain[2]}
C {lab_pin.sym} 1890 1800 0 1 {name=l184 lab=vdd}
C {nfet.sym} 2200 1600 0 0 {name=MPSINK32 model=nmos_rvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 2220 1570 0 1 {name=l185 lab=refp[8]}
C {lab_pin.sym} 2180 1600 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 2220 1630 0 1 {name=l187 lab=p_sink32_source}
C {lab_pin.sym} 2220 1600 0 1 {name=l188 lab=vss}
T {32 units, centres code 0} 2170 1645 0 0 0.2 0.2 {}
C {res.sym} 2200 1800 0 0 {name=RPSINK32 value="\{400k*rfac/32\}" m=1}
C {lab_pin.sym} 2200 1770 0 1 {name=l189 lab=p_sink32_source}
C {lab_pin.sym} 2200 1830 0 1 {name=l190 lab=vss}
C {nfet.sym} 2540 1600 0 0 {name=MPSINK31 model=nmos_rvt nfin=4 nf=31 m=1}
C {lab_pin.sym} 2560 1570 0 1 {name=l191 lab=p_sense}
C {lab_pin.sym} 2520 1600 0 0 {name=l192 lab=ibias}
C {lab_pin.sym} 2560 1630 0 1 {name=l193 lab=p_sink31_source}
C {lab_pin.sym} 2560 1600 0 1 {name=l194 lab=vss}
T {31 units} 2510 1645 0 0 0.2 0.2 {}
C {res.sym} 2540 1800 0 0 {name=RPSINK31 value="\{400k*rfac/31\}" m=1}
C {lab_pin.sym} 2540 1770 0 1 {name=l195 lab=p_sink31_source}
C {lab_pin.sym} 2540 1830 0 1 {name=l196 lab=vss}
T {N string} 3360 -130 0 0 0.6 0.6 {}
T {16 x 200 ohm at 50 uA, 10 mV a segment, 500 fF on every tap} 3360 -95 0 0 0.3 0.3 {}
C {res.sym} 3400 0 0 0 {name=RSN[1:16] value="\{200*rfac\}" m=1}
C {lab_pin.sym} 3400 -30 0 1 {name=l197 lab=n_top,refn[1:15]}
C {lab_pin.sym} 3400 30 0 1 {name=l198 lab=refn[1:15],n_bottom}
C {capa.sym} 3740 0 0 0 {name=CTN[1:15] value="\{500f*cfac\}" m=1}
C {lab_pin.sym} 3740 -30 0 1 {name=l199 lab=refn[1:15]}
C {lab_pin.sym} 3740 30 0 1 {name=l200 lab=vss}
T {a 1.4 fC kick moves a tap 2.7 mV} 3710 45 0 0 0.2 0.2 {}
C {res.sym} 4080 0 0 0 {name=RNSENSE value="\{2.5k*rfac\}" m=1}
C {lab_pin.sym} 4080 -30 0 1 {name=l201 lab=refn[8]}
C {lab_pin.sym} 4080 30 0 1 {name=l202 lab=n_sense}
T {0.625 mV per 0.25 uA unit} 4050 45 0 0 0.2 0.2 {}
T {N midpoint loop} 3360 270 0 0 0.6 0.6 {}
T {holds the sense node at vcm by steering the bottom sink, no current from vcm} 3360 305 0 0 0.3 0.3 {}
C {pfet.sym} 3400 400 0 0 {name=MNTAIL model=pmos_rvt nfin=4 nf=16 m=1}
C {lab_pin.sym} 3420 430 0 1 {name=l203 lab=n_tail}
C {lab_pin.sym} 3380 400 0 0 {name=l204 lab=ota_bias}
C {lab_pin.sym} 3420 370 0 1 {name=l205 lab=n_tail_source}
C {lab_pin.sym} 3420 400 0 1 {name=l206 lab=vdd}
T {2 uA, degenerated so the load drop holds} 3370 445 0 0 0.2 0.2 {}
C {res.sym} 3400 600 0 0 {name=RNTAIL value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 3400 570 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 3400 630 0 1 {name=l208 lab=n_tail_source}
C {pfet.sym} 3740 400 0 0 {name=MNSENSE model=pmos_lvt nfin=4 nf=64 m=1}
C {lab_pin.sym} 3760 430 0 1 {name=l209 lab=n_mirror}
C {lab_pin.sym} 3720 400 0 0 {name=l210 lab=n_sense}
C {lab_pin.sym} 3760 370 0 1 {name=l211 lab=n_tail}
C {lab_pin.sym} 3760 400 0 1 {name=l212 lab=vdd}
T {256 fins, 2.4 mV sigma per device} 3710 445 0 0 0.2 0.2 {}
C {pfet.sym} 4080 400 0 0 {name=MNVCM model=pmos_lvt nfin=4 nf=64 m=1}
C {lab_pin.sym} 4100 430 0 1 {name=l213 lab=n_drive}
C {lab_pin.sym} 4060 400 0 0 {name=l214 lab=vcm}
C {lab_pin.sym} 4100 370 0 1 {name=l215 lab=n_tail}
C {lab_pin.sym} 4100 400 0 1 {name=l216 lab=vdd}
C {nfet.sym} 4420 400 0 0 {name=MNMIRROR model=nmos_slvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 4440 370 0 1 {name=l217 lab=n_mirror}
C {lab_pin.sym} 4400 400 0 0 {name=l218 lab=n_mirror}
C {lab_pin.sym} 4440 430 0 1 {name=l219 lab=n_mirror_source}
C {lab_pin.sym} 4440 400 0 1 {name=l220 lab=vss}
T {130 mV drop matches the sink gate} 4390 445 0 0 0.2 0.2 {}
C {res.sym} 4420 600 0 0 {name=RNMIRROR value="\{130k*rfac\}" m=1}
C {lab_pin.sym} 4420 570 0 1 {name=l221 lab=n_mirror_source}
C {lab_pin.sym} 4420 630 0 1 {name=l222 lab=vss}
C {nfet.sym} 4760 400 0 0 {name=MNDRIVE model=nmos_slvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 4780 370 0 1 {name=l223 lab=n_drive}
C {lab_pin.sym} 4740 400 0 0 {name=l224 lab=n_mirror}
C {lab_pin.sym} 4780 430 0 1 {name=l225 lab=n_drive_source}
C {lab_pin.sym} 4780 400 0 1 {name=l226 lab=vss}
C {res.sym} 4760 600 0 0 {name=RNDRIVE value="\{130k*rfac\}" m=1}
C {lab_pin.sym} 4760 570 0 1 {name=l227 lab=n_drive_source}
C {lab_pin.sym} 4760 630 0 1 {name=l228 lab=vss}
C {nfet.sym} 5100 400 0 0 {name=MNBOTTOM model=nmos_lvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 5120 370 0 1 {name=l229 lab=n_bottom}
C {lab_pin.sym} 5080 400 0 0 {name=l230 lab=n_drive}
C {lab_pin.sym} 5120 430 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 5120 400 0 1 {name=l232 lab=vss}
T {128 fins, 0.13 V of headroom at 60 uA} 5070 445 0 0 0.2 0.2 {}
C {capa.sym} 5440 400 0 0 {name=CNMILLER value="\{1p*cfac\}" m=1}
C {lab_pin.sym} 5440 370 0 1 {name=l233 lab=n_drive}
C {lab_pin.sym} 5440 430 0 1 {name=l234 lab=n_bottom}
T {1 pF, about 60 deg with 7.5 pF of taps} 5410 445 0 0 0.2 0.2 {}
T {N gain DAC} 3360 770 0 0 0.6 0.6 {}
T {0.15 uA units of 32 fins, 100 mV degeneration, 0.3 % a unit} 3360 805 0 0 0.3 0.3 {}
C {pfet.sym} 3400 900 0 0 {name=MNFIXED model=pmos_rvt nfin=4 nf=2090 m=1}
C {lab_pin.sym} 3420 930 0 1 {name=l235 lab=n_top}
C {lab_pin.sym} 3380 900 0 0 {name=l236 lab=gain_bias}
C {lab_pin.sym} 3420 870 0 1 {name=l237 lab=n_fixed_source}
C {lab_pin.sym} 3420 900 0 1 {name=l238 lab=vdd}
T {fixed 80.8 %, 3 % under 269.33 units to centre the simulated step} 3370 945 0 0 0.2 0.2 {}
C {res.sym} 3400 1100 0 0 {name=RNFIXED value="\{666.7k*rfac/269.33\}" m=1}
C {lab_pin.sym} 3400 1070 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 3400 1130 0 1 {name=l240 lab=n_fixed_source}
C {res.sym} 3740 1100 0 0 {name=RNGAIN[1:15] value="\{666.7k*rfac/8\}" m=1}
C {lab_pin.sym} 3740 1070 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3740 1130 0 1 {name=l242 lab=n_gain_unit_source[1:15]}
C {pfet.sym} 3740 900 0 0 {name=MNGAIN[1:15] model=pmos_rvt nfin=4 nf=64 m=1}
C {lab_pin.sym} 3760 930 0 1 {name=l243 lab=n_gain_unit_drain[1:15]}
C {lab_pin.sym} 3720 900 0 0 {name=l244 lab=gain_bias}
C {lab_pin.sym} 3760 870 0 1 {name=l245 lab=n_gain_unit_source[1:15]}
C {lab_pin.sym} 3760 900 0 1 {name=l246 lab=vdd}
T {15 unary cells of 8 units} 3710 945 0 0 0.2 0.2 {}
C {pfet.sym} 4080 900 0 0 {name=MNGAINSW[1:15] model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 4100 930 0 1 {name=l247 lab=n_top}
C {lab_pin.sym} 4060 900 0 0 {name=l248 lab=gain_unit_n[1:15]}
C {lab_pin.sym} 4100 870 0 1 {name=l249 lab=n_gain_unit_drain[1:15]}
C {lab_pin.sym} 4100 900 0 1 {name=l250 lab=vdd}
C {res.sym} 4420 1300 0 0 {name=RNGAINBIT0 value="\{666.7k*rfac/1\}" m=1}
C {lab_pin.sym} 4420 1270 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 4420 1330 0 1 {name=l252 lab=n_gain_bit_source[0]}
C {pfet.sym} 4420 900 0 0 {name=MNGAINBIT0 model=pmos_rvt nfin=4 nf=8 m=1}
C {lab_pin.sym} 4440 930 0 1 {name=l253 lab=n_gain_bit_drain[0]}
C {lab_pin.sym} 4400 900 0 0 {name=l254 lab=gain_bias}
C {lab_pin.sym} 4440 870 0 1 {name=l255 lab=n_gain_bit_source[0]}
C {lab_pin.sym} 4440 900 0 1 {name=l256 lab=vdd}
T {1 unit} 4390 945 0 0 0.2 0.2 {}
C {pfet.sym} 4420 1100 0 0 {name=MNGAINBITSW0 model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 4440 1130 0 1 {name=l257 lab=n_top}
C {lab_pin.sym} 4400 1100 0 0 {name=l258 lab=gain_bit_n[0]}
C {lab_pin.sym} 4440 1070 0 1 {name=l259 lab=n_gain_bit_drain[0]}
C {lab_pin.sym} 4440 1100 0 1 {name=l260 lab=vdd}
C {res.sym} 4760 1300 0 0 {name=RNGAINBIT1 value="\{666.7k*rfac/2\}" m=1}
C {lab_pin.sym} 4760 1270 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 4760 1330 0 1 {name=l262 lab=n_gain_bit_source[1]}
C {pfet.sym} 4760 900 0 0 {name=MNGAINBIT1 model=pmos_rvt nfin=4 nf=16 m=1}
C {lab_pin.sym} 4780 930 0 1 {name=l263 lab=n_gain_bit_drain[1]}
C {lab_pin.sym} 4740 900 0 0 {name=l264 lab=gain_bias}
C {lab_pin.sym} 4780 870 0 1 {name=l265 lab=n_gain_bit_source[1]}
C {lab_pin.sym} 4780 900 0 1 {name=l266 lab=vdd}
T {2 units} 4730 945 0 0 0.2 0.2 {}
C {pfet.sym} 4760 1100 0 0 {name=MNGAINBITSW1 model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 4780 1130 0 1 {name=l267 lab=n_top}
C {lab_pin.sym} 4740 1100 0 0 {name=l268 lab=gain_bit_n[1]}
C {lab_pin.sym} 4780 1070 0 1 {name=l269 lab=n_gain_bit_drain[1]}
C {lab_pin.sym} 4780 1100 0 1 {name=l270 lab=vdd}
C {res.sym} 5100 1300 0 0 {name=RNGAINBIT2 value="\{666.7k*rfac/4\}" m=1}
C {lab_pin.sym} 5100 1270 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 5100 1330 0 1 {name=l272 lab=n_gain_bit_source[2]}
C {pfet.sym} 5100 900 0 0 {name=MNGAINBIT2 model=pmos_rvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 5120 930 0 1 {name=l273 lab=n_gain_bit_drain[2]}
C {lab_pin.sym} 5080 900 0 0 {name=l274 lab=gain_bias}
C {lab_pin.sym} 5120 870 0 1 {name=l275 lab=n_gain_bit_source[2]}
C {lab_pin.sym} 5120 900 0 1 {name=l276 lab=vdd}
T {4 units} 5070 945 0 0 0.2 0.2 {}
C {pfet.sym} 5100 1100 0 0 {name=MNGAINBITSW2 model=pmos_slvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 5120 1130 0 1 {name=l277 lab=n_top}
C {lab_pin.sym} 5080 1100 0 0 {name=l278 lab=gain_bit_n[2]}
C {lab_pin.sym} 5120 1070 0 1 {name=l279 lab=n_gain_bit_drain[2]}
C {lab_pin.sym} 5120 1100 0 1 {name=l280 lab=vdd}
T {N offset DAC} 3360 1470 0 0 0.6 0.6 {}
T {0.25 uA units of 16 fins, 150 mV degeneration, steered between midpoint and sense node} 3360 1505 0 0 0.3 0.3 {}
C {res.sym} 3400 1800 0 0 {name=RNOFS[1:7] value="\{600k*rfac/8\}" m=1}
C {lab_pin.sym} 3400 1770 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 3400 1830 0 1 {name=l282 lab=n_offset_unit_source[1:7]}
C {pfet.sym} 3400 1600 0 0 {name=MNOFS[1:7] model=pmos_rvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 3420 1630 0 1 {name=l283 lab=n_offset_unit_drain[1:7]}
C {lab_pin.sym} 3380 1600 0 0 {name=l284 lab=offset_bias}
C {lab_pin.sym} 3420 1570 0 1 {name=l285 lab=n_offset_unit_source[1:7]}
C {lab_pin.sym} 3420 1600 0 1 {name=l286 lab=vdd}
T {7 unary cells of 8 units} 3370 1645 0 0 0.2 0.2 {}
C {pfet.sym} 3740 1600 0 0 {name=MNOFSON[1:7] model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 3760 1630 0 1 {name=l287 lab=n_sense}
C {lab_pin.sym} 3720 1600 0 0 {name=l288 lab=offset_unit_n[1:7]}
C {lab_pin.sym} 3760 1570 0 1 {name=l289 lab=n_offset_unit_drain[1:7]}
C {lab_pin.sym} 3760 1600 0 1 {name=l290 lab=vdd}
C {pfet.sym} 4080 1600 0 0 {name=MNOFSOFF[1:7] model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 4100 1630 0 1 {name=l291 lab=refn[8]}
C {lab_pin.sym} 4060 1600 0 0 {name=l292 lab=offset_unit[1:7]}
C {lab_pin.sym} 4100 1570 0 1 {name=l293 lab=n_offset_unit_drain[1:7]}
C {lab_pin.sym} 4100 1600 0 1 {name=l294 lab=vdd}
C {res.sym} 4420 2000 0 0 {name=RNOFSBIT0 value="\{600k*rfac/1\}" m=1}
C {lab_pin.sym} 4420 1970 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 4420 2030 0 1 {name=l296 lab=n_offset_bit_source[0]}
C {pfet.sym} 4420 1600 0 0 {name=MNOFSBIT0 model=pmos_rvt nfin=4 nf=4 m=1}
C {lab_pin.sym} 4440 1630 0 1 {name=l297 lab=n_offset_bit_drain[0]}
C {lab_pin.sym} 4400 1600 0 0 {name=l298 lab=offset_bias}
C {lab_pin.sym} 4440 1570 0 1 {name=l299 lab=n_offset_bit_source[0]}
C {lab_pin.sym} 4440 1600 0 1 {name=l300 lab=vdd}
T {1 unit} 4390 1645 0 0 0.2 0.2 {}
C {pfet.sym} 4420 1800 0 0 {name=MNOFSBITON0 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 4440 1830 0 1 {name=l301 lab=n_sense}
C {lab_pin.sym} 4400 1800 0 0 {name=l302 lab=offset_bit_n[0]}
C {lab_pin.sym} 4440 1770 0 1 {name=l303 lab=n_offset_bit_drain[0]}
C {lab_pin.sym} 4440 1800 0 1 {name=l304 lab=vdd}
C {pfet.sym} 4590 1800 0 0 {name=MNOFSBITOFF0 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 4610 1830 0 1 {name=l305 lab=refn[8]}
C {lab_pin.sym} 4570 1800 0 0 {name=l306 lab=offset_bit[0]}
C {lab_pin.sym} 4610 1770 0 1 {name=l307 lab=n_offset_bit_drain[0]}
C {lab_pin.sym} 4610 1800 0 1 {name=l308 lab=vdd}
C {res.sym} 4760 2000 0 0 {name=RNOFSBIT1 value="\{600k*rfac/2\}" m=1}
C {lab_pin.sym} 4760 1970 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 4760 2030 0 1 {name=l310 lab=n_offset_bit_source[1]}
C {pfet.sym} 4760 1600 0 0 {name=MNOFSBIT1 model=pmos_rvt nfin=4 nf=8 m=1}
C {lab_pin.sym} 4780 1630 0 1 {name=l311 lab=n_offset_bit_drain[1]}
C {lab_pin.sym} 4740 1600 0 0 {name=l312 lab=offset_bias}
C {lab_pin.sym} 4780 1570 0 1 {name=l313 lab=n_offset_bit_source[1]}
C {lab_pin.sym} 4780 1600 0 1 {name=l314 lab=vdd}
T {2 units} 4730 1645 0 0 0.2 0.2 {}
C {pfet.sym} 4760 1800 0 0 {name=MNOFSBITON1 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 4780 1830 0 1 {name=l315 lab=n_sense}
C {lab_pin.sym} 4740 1800 0 0 {name=l316 lab=offset_bit_n[1]}
C {lab_pin.sym} 4780 1770 0 1 {name=l317 lab=n_offset_bit_drain[1]}
C {lab_pin.sym} 4780 1800 0 1 {name=l318 lab=vdd}
C {pfet.sym} 4930 1800 0 0 {name=MNOFSBITOFF1 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 4950 1830 0 1 {name=l319 lab=refn[8]}
C {lab_pin.sym} 4910 1800 0 0 {name=l320 lab=offset_bit[1]}
C {lab_pin.sym} 4950 1770 0 1 {name=l321 lab=n_offset_bit_drain[1]}
C {lab_pin.sym} 4950 1800 0 1 {name=l322 lab=vdd}
C {res.sym} 5100 2000 0 0 {name=RNOFSBIT2 value="\{600k*rfac/4\}" m=1}
C {lab_pin.sym} 5100 1970 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 5100 2030 0 1 {name=l324 lab=n_offset_bit_source[2]}
C {pfet.sym} 5100 1600 0 0 {name=MNOFSBIT2 model=pmos_rvt nfin=4 nf=16 m=1}
C {lab_pin.sym} 5120 1630 0 1 {name=l325 lab=n_offset_bit_drain[2]}
C {lab_pin.sym} 5080 1600 0 0 {name=l326 lab=offset_bias}
C {lab_pin.sym} 5120 1570 0 1 {name=l327 lab=n_offset_bit_source[2]}
C {lab_pin.sym} 5120 1600 0 1 {name=l328 lab=vdd}
T {4 units} 5070 1645 0 0 0.2 0.2 {}
C {pfet.sym} 5100 1800 0 0 {name=MNOFSBITON2 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 5120 1830 0 1 {name=l329 lab=n_sense}
C {lab_pin.sym} 5080 1800 0 0 {name=l330 lab=offset_bit_n[2]}
C {lab_pin.sym} 5120 1770 0 1 {name=l331 lab=n_offset_bit_drain[2]}
C {lab_pin.sym} 5120 1800 0 1 {name=l332 lab=vdd}
C {pfet.sym} 5270 1800 0 0 {name=MNOFSBITOFF2 model=pmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 5290 1830 0 1 {name=l333 lab=refn[8]}
C {lab_pin.sym} 5250 1800 0 0 {name=l334 lab=offset_bit[2]}
C {lab_pin.sym} 5290 1770 0 1 {name=l335 lab=n_offset_bit_drain[2]}
C {lab_pin.sym} 5290 1800 0 1 {name=l336 lab=vdd}
C {nfet.sym} 5600 1600 0 0 {name=MNSINK32 model=nmos_rvt nfin=4 nf=32 m=1}
C {lab_pin.sym} 5620 1570 0 1 {name=l337 lab=n_sense}
C {lab_pin.sym} 5580 1600 0 0 {name=l338 lab=ibias}
C {lab_pin.sym} 5620 1630 0 1 {name=l339 lab=n_sink32_source}
C {lab_pin.sym} 5620 1600 0 1 {name=l340 lab=vss}
T {32 units, centres code 0} 5570 1645 0 0 0.2 0.2 {}
C {res.sym} 5600 1800 0 0 {name=RNSINK32 value="\{400k*rfac/32\}" m=1}
C {lab_pin.sym} 5600 1770 0 1 {name=l341 lab=n_sink32_source}
C {lab_pin.sym} 5600 1830 0 1 {name=l342 lab=vss}
C {nfet.sym} 5940 1600 0 0 {name=MNSINK31 model=nmos_rvt nfin=4 nf=31 m=1}
C {lab_pin.sym} 5960 1570 0 1 {name=l343 lab=refn[8]}
C {lab_pin.sym} 5920 1600 0 0 {name=l344 lab=ibias}
C {lab_pin.sym} 5960 1630 0 1 {name=l345 lab=n_sink31_source}
C {lab_pin.sym} 5960 1600 0 1 {name=l346 lab=vss}
T {31 units} 5910 1645 0 0 0.2 0.2 {}
C {res.sym} 5940 1800 0 0 {name=RNSINK31 value="\{400k*rfac/31\}" m=1}
C {lab_pin.sym} 5940 1770 0 1 {name=l347 lab=n_sink31_source}
C {lab_pin.sym} 5940 1830 0 1 {name=l348 lab=vss}
T {Wire loads} -40 2270 0 0 0.6 0.6 {}
T {0.15 fF on every net} -40 2305 0 0 0.3 0.3 {}
C {capa.sym} 0 2400 0 0 {name=CWPORT[1:30] value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l349 lab=refp[1:15],refn[1:15]}
C {lab_pin.sym} 0 2430 0 1 {name=l350 lab=vss}
C {capa.sym} 340 2400 0 0 {name=CWLINE[1:38] value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 340 2370 0 1 {name=l351 lab=gain_unit_n[1:15],gain_bit_n[0:2],offset_unit[1:7],offset_unit_n[1:7],offset_bit[0:2],offset_bit_n[0:2]}
C {lab_pin.sym} 340 2430 0 1 {name=l352 lab=vss}
C {capa.sym} 680 2400 0 0 {name=CWBIAS[1:13] value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 680 2370 0 1 {name=l353 lab=vcm,ibias,ibias_source,offset_bias,offset_bias_sink,offset_bias_source,gain_bias_drain,gain_bias,gain_bias_sink,gain_bias_source,ota_bias,ota_bias_sink,ota_bias_source}
C {lab_pin.sym} 680 2430 0 1 {name=l354 lab=vss}
C {capa.sym} 1020 2400 0 0 {name=CWP[1:12] value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1020 2370 0 1 {name=l355 lab=p_bottom,p_top,p_sense,p_tail,p_tail_source,p_mirror,p_mirror_source,p_drive,p_drive_source,p_fixed_source,p_sink32_source,p_sink31_source}
C {lab_pin.sym} 1020 2430 0 1 {name=l356 lab=vss}
C {capa.sym} 1360 2400 0 0 {name=CWPCELL[1:56] value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1360 2370 0 1 {name=l357 lab=p_gain_unit_source[1:15],p_gain_unit_drain[1:15],p_gain_bit_source[0:2],p_gain_bit_drain[0:2],p_offset_unit_source[1:7],p_offset_unit_drain[1:7],p_offset_bit_source[0:2],p_offset_bit_drain[0:2]}
C {lab_pin.sym} 1360 2430 0 1 {name=l358 lab=vss}
C {capa.sym} 1700 2400 0 0 {name=CWN[1:12] value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1700 2370 0 1 {name=l359 lab=n_bottom,n_top,n_sense,n_tail,n_tail_source,n_mirror,n_mirror_source,n_drive,n_drive_source,n_fixed_source,n_sink32_source,n_sink31_source}
C {lab_pin.sym} 1700 2430 0 1 {name=l360 lab=vss}
C {capa.sym} 2040 2400 0 0 {name=CWNCELL[1:56] value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2040 2370 0 1 {name=l361 lab=n_gain_unit_source[1:15],n_gain_unit_drain[1:15],n_gain_bit_source[0:2],n_gain_bit_drain[0:2],n_offset_unit_source[1:7],n_offset_unit_drain[1:7],n_offset_bit_source[0:2],n_offset_bit_drain[0:2]}
C {lab_pin.sym} 2040 2430 0 1 {name=l362 lab=vss}
