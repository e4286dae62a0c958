v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer} -400 -560 0 0 0.6 0.6 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -380 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -350 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vss}
T {bias input} -40 -480 0 0 0.4 0.4 {}
C {nfet.sym} 0 -360 0 0 {name=Mbias1 model=nmos_lvt nfin=10 nf=1 m=1}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=bias_mid}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vss}
T {2 x 10 fins stacked, 20 uA / rfac, pin about 0.33 V} 60 -430 0 0 0.2 0.2 {}
C {nfet.sym} 0 -140 0 0 {name=Mbias2 model=nmos_lvt nfin=10 nf=1 m=1}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=bias_mid}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=vss}
T {input pair} 480 -480 0 0 0.4 0.4 {}
C {nfet.sym} 520 -360 0 0 {name=Minp model=nmos_rvt nfin=6 nf=1 m=80}
C {lab_pin.sym} 540 -390 0 1 {name=l9 lab=drainn}
C {lab_pin.sym} 500 -360 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 540 -330 0 1 {name=l11 lab=sourcep}
C {lab_pin.sym} 540 -360 0 1 {name=l12 lab=vss}
T {480 fins at twice the current, same density, so the drain headroom holds up to 0.56 V input common mode} 580 -430 0 0 0.2 0.2 {}
C {nfet.sym} 520 -140 0 0 {name=Minn model=nmos_rvt nfin=6 nf=1 m=80}
C {lab_pin.sym} 540 -170 0 1 {name=l13 lab=drainp}
C {lab_pin.sym} 500 -140 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 540 -110 0 1 {name=l15 lab=sourcen}
C {lab_pin.sym} 540 -140 0 1 {name=l16 lab=vss}
C {res.sym} 520 80 0 0 {name=Rloadn value="\{325*rfac\}" m=1}
C {lab_pin.sym} 520 50 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 520 110 0 0 {name=l18 lab=drainn}
T {325 ohm, half of 650 at twice the current, same drop and gain, and a lower source impedance that damps the followers into 0.78 pF} 580 10 0 0 0.2 0.2 {}
C {res.sym} 520 300 0 0 {name=Rloadp value="\{325*rfac\}" m=1}
C {lab_pin.sym} 520 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 520 330 0 0 {name=l20 lab=drainp}
T {split tail} 1000 -480 0 0 0.4 0.4 {}
C {nfet.sym} 1040 -360 0 0 {name=Mtailp model=nmos_rvt nfin=5 nf=1 m=60}
C {lab_pin.sym} 1060 -390 0 1 {name=l21 lab=sourcep}
C {lab_pin.sym} 1020 -360 0 0 {name=l22 lab=tailgate}
C {lab_pin.sym} 1060 -330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1060 -360 0 1 {name=l24 lab=vss}
T {about 0.58 mA each, rvt so the gate rests near the amplifier output} 1100 -430 0 0 0.2 0.2 {}
C {nfet.sym} 1040 -140 0 0 {name=Mtailn model=nmos_rvt nfin=5 nf=1 m=60}
C {lab_pin.sym} 1060 -170 0 1 {name=l25 lab=sourcen}
C {lab_pin.sym} 1020 -140 0 0 {name=l26 lab=tailgate}
C {lab_pin.sym} 1060 -110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 -140 0 1 {name=l28 lab=vss}
C {res.sym} 1040 80 0 0 {name=Rdegen value="\{360*rfac\}" m=1}
C {lab_pin.sym} 1040 50 0 0 {name=l29 lab=sourcep}
C {lab_pin.sym} 1040 110 0 0 {name=l30 lab=sourcen}
T {360 ohm, half of 720, gain follows the resistor ratio} 1100 10 0 0 0.2 0.2 {}
C {capa.sym} 1040 300 0 0 {name=Cdegen value="\{60f*cfac\}" m=1}
C {lab_pin.sym} 1040 270 0 0 {name=l31 lab=sourcep}
C {lab_pin.sym} 1040 330 0 0 {name=l32 lab=sourcen}
T {60 fF, zero near 7.4 GHz with 360 ohm, about 1.2 dB of peaking at ss_cold} 1100 230 0 0 0.2 0.2 {}
T {followers} 1520 -480 0 0 0.4 0.4 {}
C {nfet.sym} 1560 -360 0 0 {name=Mfollowp model=nmos_slvt nfin=8 nf=1 m=165}
C {lab_pin.sym} 1580 -390 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1540 -360 0 0 {name=l34 lab=drainp}
C {lab_pin.sym} 1580 -330 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 1580 -360 0 1 {name=l36 lab=vss}
T {165 fingers, 1,320 fins at about 2.9 mA, 15 ohm out into 0.78 pF} 1620 -430 0 0 0.2 0.2 {}
C {nfet.sym} 1560 -140 0 0 {name=Mfollown model=nmos_slvt nfin=8 nf=1 m=165}
C {lab_pin.sym} 1580 -170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1540 -140 0 0 {name=l38 lab=drainn}
C {lab_pin.sym} 1580 -110 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 1580 -140 0 1 {name=l40 lab=vss}
C {nfet.sym} 1560 80 0 0 {name=Msinkp model=nmos_lvt nfin=5 nf=1 m=165}
C {lab_pin.sym} 1580 50 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1540 80 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1580 110 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 80 0 1 {name=l44 lab=vss}
T {165 x the bias current, slews a falling output at about 3.7 mV/ps into 0.78 pF} 1620 10 0 0 0.2 0.2 {}
C {nfet.sym} 1560 300 0 0 {name=Msinkn model=nmos_lvt nfin=5 nf=1 m=165}
C {lab_pin.sym} 1580 270 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 1580 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l48 lab=vss}
T {common-mode reference} 2040 -480 0 0 0.4 0.4 {}
C {res.sym} 2080 -360 0 0 {name=Rtop value="\{60k*rfac\}" m=1}
C {lab_pin.sym} 2080 -390 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2080 -330 0 0 {name=l50 lab=vref}
T {vref is 0.4 vdd, 0.266 to 0.294 V, with no mirror to mismatch} 2140 -430 0 0 0.2 0.2 {}
C {res.sym} 2080 -140 0 0 {name=Rbottom value="\{40k*rfac\}" m=1}
C {lab_pin.sym} 2080 -170 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 2080 -110 0 0 {name=l52 lab=vss}
C {capa.sym} 2080 80 0 0 {name=Cref value="\{100f*cfac\}" m=1}
C {lab_pin.sym} 2080 50 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 2080 110 0 0 {name=l54 lab=vss}
T {100 fF, keeps rail ripple off vref} 2140 10 0 0 0.2 0.2 {}
C {res.sym} 2080 300 0 0 {name=Rsensep value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 2080 270 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 2080 330 0 0 {name=l56 lab=sense}
T {10k, negligible load on the outputs} 2140 230 0 0 0.2 0.2 {}
C {res.sym} 2080 520 0 0 {name=Rsensen value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 2080 490 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 2080 550 0 0 {name=l58 lab=sense}
T {common-mode amplifier} 2560 -480 0 0 0.4 0.4 {}
C {res.sym} 2600 -360 0 0 {name=Rtail value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 2600 -390 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2600 -330 0 0 {name=l60 lab=amp_tail}
T {about 20 uA, needs no bias} 2660 -430 0 0 0.2 0.2 {}
C {pfet.sym} 2600 -140 0 0 {name=Msense1 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 2620 -110 0 1 {name=l61 lab=amp_mirror}
C {lab_pin.sym} 2580 -140 0 0 {name=l62 lab=sense}
C {lab_pin.sym} 2620 -170 0 1 {name=l63 lab=sense_mid}
C {lab_pin.sym} 2620 -140 0 1 {name=l64 lab=vdd}
T {2 x 256 fins, offset sigma near 2 mV, rvt for drain headroom} 2660 -210 0 0 0.2 0.2 {}
C {pfet.sym} 2600 80 0 0 {name=Msense2 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 2620 110 0 1 {name=l65 lab=sense_mid}
C {lab_pin.sym} 2580 80 0 0 {name=l66 lab=sense}
C {lab_pin.sym} 2620 50 0 1 {name=l67 lab=amp_tail}
C {lab_pin.sym} 2620 80 0 1 {name=l68 lab=vdd}
C {pfet.sym} 2600 300 0 0 {name=Mvref1 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 2620 330 0 1 {name=l69 lab=tailgate}
C {lab_pin.sym} 2580 300 0 0 {name=l70 lab=vref}
C {lab_pin.sym} 2620 270 0 1 {name=l71 lab=ref_mid}
C {lab_pin.sym} 2620 300 0 1 {name=l72 lab=vdd}
C {pfet.sym} 2600 520 0 0 {name=Mvref2 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 2620 550 0 1 {name=l73 lab=ref_mid}
C {lab_pin.sym} 2580 520 0 0 {name=l74 lab=vref}
C {lab_pin.sym} 2620 490 0 1 {name=l75 lab=amp_tail}
C {lab_pin.sym} 2620 520 0 1 {name=l76 lab=vdd}
T {amplifier load} 3080 -480 0 0 0.4 0.4 {}
C {nfet.sym} 3120 -360 0 0 {name=Mmirror1 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 3140 -390 0 1 {name=l77 lab=amp_mirror}
C {lab_pin.sym} 3100 -360 0 0 {name=l78 lab=amp_mirror}
C {lab_pin.sym} 3140 -330 0 1 {name=l79 lab=mirror_mid_a}
C {lab_pin.sym} 3140 -360 0 1 {name=l80 lab=vss}
T {source resistors cut the load's share of the offset} 3180 -430 0 0 0.2 0.2 {}
C {nfet.sym} 3120 -140 0 0 {name=Mmirror2 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 3140 -170 0 1 {name=l81 lab=mirror_mid_a}
C {lab_pin.sym} 3100 -140 0 0 {name=l82 lab=amp_mirror}
C {lab_pin.sym} 3140 -110 0 1 {name=l83 lab=mirror_source_a}
C {lab_pin.sym} 3140 -140 0 1 {name=l84 lab=vss}
C {nfet.sym} 3120 80 0 0 {name=Mmirror3 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 3140 50 0 1 {name=l85 lab=tailgate}
C {lab_pin.sym} 3100 80 0 0 {name=l86 lab=amp_mirror}
C {lab_pin.sym} 3140 110 0 1 {name=l87 lab=mirror_mid_b}
C {lab_pin.sym} 3140 80 0 1 {name=l88 lab=vss}
C {nfet.sym} 3120 300 0 0 {name=Mmirror4 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 3140 270 0 1 {name=l89 lab=mirror_mid_b}
C {lab_pin.sym} 3100 300 0 0 {name=l90 lab=amp_mirror}
C {lab_pin.sym} 3140 330 0 1 {name=l91 lab=mirror_source_b}
C {lab_pin.sym} 3140 300 0 1 {name=l92 lab=vss}
C {res.sym} 3120 520 0 0 {name=Rmirrora value="\{5k*rfac\}" m=1}
C {lab_pin.sym} 3120 490 0 0 {name=l93 lab=mirror_source_a}
C {lab_pin.sym} 3120 550 0 0 {name=l94 lab=vss}
C {res.sym} 3120 740 0 0 {name=Rmirrorb value="\{5k*rfac\}" m=1}
C {lab_pin.sym} 3120 710 0 0 {name=l95 lab=mirror_source_b}
C {lab_pin.sym} 3120 770 0 0 {name=l96 lab=vss}
C {capa.sym} 3120 960 0 0 {name=Ccomp value="\{200f*cfac\}" m=1}
C {lab_pin.sym} 3120 930 0 0 {name=l97 lab=tailgate}
C {lab_pin.sym} 3120 990 0 0 {name=l98 lab=vss}
T {200 fF, loop recovers within 5 ns without ringing} 3180 890 0 0 0.2 0.2 {}
T {wire loads} 3600 -480 0 0 0.4 0.4 {}
C {capa.sym} 3640 -360 0 0 {name=Cw1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 -390 0 0 {name=l99 lab=inp}
C {lab_pin.sym} 3640 -330 0 0 {name=l100 lab=vss}
C {capa.sym} 3760 -360 0 0 {name=Cw2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 -390 0 0 {name=l101 lab=inn}
C {lab_pin.sym} 3760 -330 0 0 {name=l102 lab=vss}
C {capa.sym} 3640 -240 0 0 {name=Cw3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 -270 0 0 {name=l103 lab=ibias}
C {lab_pin.sym} 3640 -210 0 0 {name=l104 lab=vss}
C {capa.sym} 3760 -240 0 0 {name=Cw4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 -270 0 0 {name=l105 lab=bias_mid}
C {lab_pin.sym} 3760 -210 0 0 {name=l106 lab=vss}
C {capa.sym} 3640 -120 0 0 {name=Cw5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 -150 0 0 {name=l107 lab=drainn}
C {lab_pin.sym} 3640 -90 0 0 {name=l108 lab=vss}
C {capa.sym} 3760 -120 0 0 {name=Cw6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 -150 0 0 {name=l109 lab=drainp}
C {lab_pin.sym} 3760 -90 0 0 {name=l110 lab=vss}
C {capa.sym} 3640 0 0 0 {name=Cw7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 -30 0 0 {name=l111 lab=sourcep}
C {lab_pin.sym} 3640 30 0 0 {name=l112 lab=vss}
C {capa.sym} 3760 0 0 0 {name=Cw8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 -30 0 0 {name=l113 lab=sourcen}
C {lab_pin.sym} 3760 30 0 0 {name=l114 lab=vss}
C {capa.sym} 3640 120 0 0 {name=Cw9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 90 0 0 {name=l115 lab=tailgate}
C {lab_pin.sym} 3640 150 0 0 {name=l116 lab=vss}
C {capa.sym} 3760 120 0 0 {name=Cw10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 90 0 0 {name=l117 lab=vref}
C {lab_pin.sym} 3760 150 0 0 {name=l118 lab=vss}
C {capa.sym} 3640 240 0 0 {name=Cw11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 210 0 0 {name=l119 lab=sense}
C {lab_pin.sym} 3640 270 0 0 {name=l120 lab=vss}
C {capa.sym} 3760 240 0 0 {name=Cw12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 210 0 0 {name=l121 lab=amp_tail}
C {lab_pin.sym} 3760 270 0 0 {name=l122 lab=vss}
C {capa.sym} 3640 360 0 0 {name=Cw13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 330 0 0 {name=l123 lab=sense_mid}
C {lab_pin.sym} 3640 390 0 0 {name=l124 lab=vss}
C {capa.sym} 3760 360 0 0 {name=Cw14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 330 0 0 {name=l125 lab=ref_mid}
C {lab_pin.sym} 3760 390 0 0 {name=l126 lab=vss}
C {capa.sym} 3640 480 0 0 {name=Cw15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 450 0 0 {name=l127 lab=amp_mirror}
C {lab_pin.sym} 3640 510 0 0 {name=l128 lab=vss}
C {capa.sym} 3760 480 0 0 {name=Cw16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 450 0 0 {name=l129 lab=mirror_mid_a}
C {lab_pin.sym} 3760 510 0 0 {name=l130 lab=vss}
C {capa.sym} 3640 600 0 0 {name=Cw17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 570 0 0 {name=l131 lab=mirror_mid_b}
C {lab_pin.sym} 3640 630 0 0 {name=l132 lab=vss}
C {capa.sym} 3760 600 0 0 {name=Cw18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3760 570 0 0 {name=l133 lab=mirror_source_a}
C {lab_pin.sym} 3760 630 0 0 {name=l134 lab=vss}
C {capa.sym} 3640 720 0 0 {name=Cw19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3640 690 0 0 {name=l135 lab=mirror_source_b}
C {lab_pin.sym} 3640 750 0 0 {name=l136 lab=vss}
C {capa.sym} 3760 720 0 0 {name=Cw20 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 3760 690 0 0 {name=l137 lab=outp}
C {lab_pin.sym} 3760 750 0 0 {name=l138 lab=vss}
C {capa.sym} 3640 840 0 0 {name=Cw21 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 3640 810 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 3640 870 0 0 {name=l140 lab=vss}
