v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and common-mode reference} -400 -560 0 0 0.6 0.6 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -410 0 0 {name=p2 lab=ictle}
C {opin.sym} -400 -380 0 0 {name=p3 lab=ibuf}
C {opin.sym} -400 -350 0 0 {name=p4 lab=ilad0}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ilad1}
C {opin.sym} -400 -290 0 0 {name=p6 lab=ilad2}
C {opin.sym} -400 -260 0 0 {name=p7 lab=ilad3}
C {opin.sym} -400 -230 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 -200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p10 lab=vss}
T {reference input} -40 -480 0 0 0.4 0.4 {}
C {nfet.sym} 0 -360 0 0 {name=Miref model=nmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=iref_source}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vss}
T {100 fins over 0.1 V of degeneration} 60 -430 0 0 0.2 0.2 {}
C {res.sym} 0 -140 0 0 {name=Riref value="\{5k*rfac\}" m=1}
C {lab_pin.sym} 0 -170 0 0 {name=l5 lab=iref_source}
C {lab_pin.sym} 0 -110 0 0 {name=l6 lab=vss}
C {nfet.sym} 0 80 0 0 {name=Mnmirror model=nmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} -20 80 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 20 110 0 1 {name=l9 lab=nmirror_source}
C {lab_pin.sym} 20 80 0 1 {name=l10 lab=vss}
C {res.sym} 0 300 0 0 {name=Rnmirror value="\{5k*rfac\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=nmirror_source}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=vss}
C {pfet.sym} 0 520 0 0 {name=Mpdiode model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 20 550 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} -20 520 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 20 490 0 1 {name=l15 lab=pdiode_source}
C {lab_pin.sym} 20 520 0 1 {name=l16 lab=vdd}
T {same device and degeneration as ibuf and ilad outputs} 60 450 0 0 0.2 0.2 {}
C {res.sym} 0 740 0 0 {name=Rpdiode value="\{7.5k*rfac\}" m=1}
C {lab_pin.sym} 0 710 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 770 0 0 {name=l18 lab=pdiode_source}
T {current outputs} 480 -480 0 0 0.4 0.4 {}
C {pfet.sym} 520 -360 0 0 {name=Mictle model=pmos_lvt nfin=10 nf=1 m=20}
C {lab_pin.sym} 540 -330 0 1 {name=l19 lab=ictle}
C {lab_pin.sym} 500 -360 0 0 {name=l20 lab=gm_pgate}
C {lab_pin.sym} 540 -390 0 1 {name=l21 lab=ictle_source}
C {lab_pin.sym} 540 -360 0 1 {name=l22 lab=vdd}
T {twice the core PMOS over 0.15 V, 20 uA at tt, about 2 % sigma} 580 -430 0 0 0.2 0.2 {}
C {res.sym} 520 -140 0 0 {name=Rictle value="\{7.5k*rfac\}" m=1}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 520 -110 0 0 {name=l24 lab=ictle_source}
C {pfet.sym} 520 80 0 0 {name=Mibuf model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 540 110 0 1 {name=l25 lab=ibuf}
C {lab_pin.sym} 500 80 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 540 50 0 1 {name=l27 lab=ibuf_source}
C {lab_pin.sym} 540 80 0 1 {name=l28 lab=vdd}
C {res.sym} 520 300 0 0 {name=Ribuf value="\{7.5k*rfac\}" m=1}
C {lab_pin.sym} 520 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 520 330 0 0 {name=l30 lab=ibuf_source}
C {pfet.sym} 520 520 0 0 {name=Milad0 model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 540 550 0 1 {name=l31 lab=ilad0}
C {lab_pin.sym} 500 520 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 540 490 0 1 {name=l33 lab=ilad0_source}
C {lab_pin.sym} 540 520 0 1 {name=l34 lab=vdd}
C {res.sym} 520 740 0 0 {name=Rilad0 value="\{7.5k*rfac\}" m=1}
C {lab_pin.sym} 520 710 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 520 770 0 0 {name=l36 lab=ilad0_source}
C {pfet.sym} 520 960 0 0 {name=Milad1 model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 540 990 0 1 {name=l37 lab=ilad1}
C {lab_pin.sym} 500 960 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 540 930 0 1 {name=l39 lab=ilad1_source}
C {lab_pin.sym} 540 960 0 1 {name=l40 lab=vdd}
C {res.sym} 520 1180 0 0 {name=Rilad1 value="\{7.5k*rfac\}" m=1}
C {lab_pin.sym} 520 1150 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 520 1210 0 0 {name=l42 lab=ilad1_source}
C {pfet.sym} 520 1400 0 0 {name=Milad2 model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 540 1430 0 1 {name=l43 lab=ilad2}
C {lab_pin.sym} 500 1400 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 540 1370 0 1 {name=l45 lab=ilad2_source}
C {lab_pin.sym} 540 1400 0 1 {name=l46 lab=vdd}
C {res.sym} 520 1620 0 0 {name=Rilad2 value="\{7.5k*rfac\}" m=1}
C {lab_pin.sym} 520 1590 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 520 1650 0 0 {name=l48 lab=ilad2_source}
C {pfet.sym} 520 1840 0 0 {name=Milad3 model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 540 1870 0 1 {name=l49 lab=ilad3}
C {lab_pin.sym} 500 1840 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 540 1810 0 1 {name=l51 lab=ilad3_source}
C {lab_pin.sym} 540 1840 0 1 {name=l52 lab=vdd}
C {res.sym} 520 2060 0 0 {name=Rilad3 value="\{7.5k*rfac\}" m=1}
C {lab_pin.sym} 520 2030 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 520 2090 0 0 {name=l54 lab=ilad3_source}
T {common-mode reference} 1000 -480 0 0 0.4 0.4 {}
C {res.sym} 1040 -360 0 0 {name=Rtop value="\{60k*rfac\}" m=1}
C {lab_pin.sym} 1040 -390 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1040 -330 0 0 {name=l56 lab=vref}
T {vref is 0.4 vdd, as in the buffer} 1100 -430 0 0 0.2 0.2 {}
C {res.sym} 1040 -140 0 0 {name=Rbottom value="\{40k*rfac\}" m=1}
C {lab_pin.sym} 1040 -170 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 1040 -110 0 0 {name=l58 lab=vss}
C {capa.sym} 1040 80 0 0 {name=Cref value="\{100f*cfac\}" m=1}
C {lab_pin.sym} 1040 50 0 0 {name=l59 lab=vref}
C {lab_pin.sym} 1040 110 0 0 {name=l60 lab=vss}
C {res.sym} 1040 300 0 0 {name=Rtail value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 1040 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1040 330 0 0 {name=l62 lab=amp_tail}
T {amplifier copied from the buffer} 1100 230 0 0 0.2 0.2 {}
T {common-mode amplifier} 1520 -480 0 0 0.4 0.4 {}
C {pfet.sym} 1560 -360 0 0 {name=Msense1 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 1580 -330 0 1 {name=l63 lab=amp_mirror}
C {lab_pin.sym} 1540 -360 0 0 {name=l64 lab=vcm}
C {lab_pin.sym} 1580 -390 0 1 {name=l65 lab=sense_mid}
C {lab_pin.sym} 1580 -360 0 1 {name=l66 lab=vdd}
C {pfet.sym} 1560 -140 0 0 {name=Msense2 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 1580 -110 0 1 {name=l67 lab=sense_mid}
C {lab_pin.sym} 1540 -140 0 0 {name=l68 lab=vcm}
C {lab_pin.sym} 1580 -170 0 1 {name=l69 lab=amp_tail}
C {lab_pin.sym} 1580 -140 0 1 {name=l70 lab=vdd}
C {pfet.sym} 1560 80 0 0 {name=Mvref1 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 1580 110 0 1 {name=l71 lab=tailgate}
C {lab_pin.sym} 1540 80 0 0 {name=l72 lab=vref}
C {lab_pin.sym} 1580 50 0 1 {name=l73 lab=ref_mid}
C {lab_pin.sym} 1580 80 0 1 {name=l74 lab=vdd}
C {pfet.sym} 1560 300 0 0 {name=Mvref2 model=pmos_rvt nfin=8 nf=1 m=32}
C {lab_pin.sym} 1580 330 0 1 {name=l75 lab=ref_mid}
C {lab_pin.sym} 1540 300 0 0 {name=l76 lab=vref}
C {lab_pin.sym} 1580 270 0 1 {name=l77 lab=amp_tail}
C {lab_pin.sym} 1580 300 0 1 {name=l78 lab=vdd}
C {capa.sym} 1560 520 0 0 {name=Ccomp value="\{200f*cfac\}" m=1}
C {lab_pin.sym} 1560 490 0 0 {name=l79 lab=tailgate}
C {lab_pin.sym} 1560 550 0 0 {name=l80 lab=vss}
T {amplifier load} 2040 -480 0 0 0.4 0.4 {}
C {nfet.sym} 2080 -360 0 0 {name=Mmirror1 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 2100 -390 0 1 {name=l81 lab=amp_mirror}
C {lab_pin.sym} 2060 -360 0 0 {name=l82 lab=amp_mirror}
C {lab_pin.sym} 2100 -330 0 1 {name=l83 lab=mirror_mid_a}
C {lab_pin.sym} 2100 -360 0 1 {name=l84 lab=vss}
C {nfet.sym} 2080 -140 0 0 {name=Mmirror2 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 2100 -170 0 1 {name=l85 lab=mirror_mid_a}
C {lab_pin.sym} 2060 -140 0 0 {name=l86 lab=amp_mirror}
C {lab_pin.sym} 2100 -110 0 1 {name=l87 lab=mirror_source_a}
C {lab_pin.sym} 2100 -140 0 1 {name=l88 lab=vss}
C {nfet.sym} 2080 80 0 0 {name=Mmirror3 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 2100 50 0 1 {name=l89 lab=tailgate}
C {lab_pin.sym} 2060 80 0 0 {name=l90 lab=amp_mirror}
C {lab_pin.sym} 2100 110 0 1 {name=l91 lab=mirror_mid_b}
C {lab_pin.sym} 2100 80 0 1 {name=l92 lab=vss}
C {nfet.sym} 2080 300 0 0 {name=Mmirror4 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 2100 270 0 1 {name=l93 lab=mirror_mid_b}
C {lab_pin.sym} 2060 300 0 0 {name=l94 lab=amp_mirror}
C {lab_pin.sym} 2100 330 0 1 {name=l95 lab=mirror_source_b}
C {lab_pin.sym} 2100 300 0 1 {name=l96 lab=vss}
C {res.sym} 2080 520 0 0 {name=Rmirrora value="\{5k*rfac\}" m=1}
C {lab_pin.sym} 2080 490 0 0 {name=l97 lab=mirror_source_a}
C {lab_pin.sym} 2080 550 0 0 {name=l98 lab=vss}
C {res.sym} 2080 740 0 0 {name=Rmirrorb value="\{5k*rfac\}" m=1}
C {lab_pin.sym} 2080 710 0 0 {name=l99 lab=mirror_source_b}
C {lab_pin.sym} 2080 770 0 0 {name=l100 lab=vss}
T {replica output stage} 2560 -480 0 0 0.4 0.4 {}
C {res.sym} 2600 -360 0 0 {name=Rreplica value="\{48.75k*rfac\}" m=1}
C {lab_pin.sym} 2600 -390 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2600 -330 0 0 {name=l102 lab=replica_drain}
T {same drop as the 325 ohm load, 2 of the 300 tail fins} 2660 -430 0 0 0.2 0.2 {}
C {nfet.sym} 2600 -140 0 0 {name=Mreplicatail model=nmos_rvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 2620 -170 0 1 {name=l103 lab=replica_drain}
C {lab_pin.sym} 2580 -140 0 0 {name=l104 lab=tailgate}
C {lab_pin.sym} 2620 -110 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2620 -140 0 1 {name=l106 lab=vss}
T {tail density as in the buffer} 2660 -210 0 0 0.2 0.2 {}
C {nfet.sym} 2600 80 0 0 {name=Mreplicafollow model=nmos_slvt nfin=6 nf=1 m=1}
C {lab_pin.sym} 2620 50 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2580 80 0 0 {name=l108 lab=replica_drain}
C {lab_pin.sym} 2620 110 0 1 {name=l109 lab=vcm}
C {lab_pin.sym} 2620 80 0 1 {name=l110 lab=vss}
T {20 uA, 3.5 kohm out, so vcm follows 500 MHz rail ripple into 20 fF} 2660 10 0 0 0.2 0.2 {}
C {nfet.sym} 2600 300 0 0 {name=Mreplicasink model=nmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 2620 270 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 2580 300 0 0 {name=l112 lab=iref}
C {lab_pin.sym} 2620 330 0 1 {name=l113 lab=replica_sink_source}
C {lab_pin.sym} 2620 300 0 1 {name=l114 lab=vss}
C {res.sym} 2600 520 0 0 {name=Rreplicasink value="\{5k*rfac\}" m=1}
C {lab_pin.sym} 2600 490 0 0 {name=l115 lab=replica_sink_source}
C {lab_pin.sym} 2600 550 0 0 {name=l116 lab=vss}
T {wire loads} 3080 -480 0 0 0.4 0.4 {}
C {capa.sym} 3120 -360 0 0 {name=Cw1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 -390 0 0 {name=l117 lab=iref}
C {lab_pin.sym} 3120 -330 0 0 {name=l118 lab=vss}
C {capa.sym} 3240 -360 0 0 {name=Cw2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 -390 0 0 {name=l119 lab=iref_source}
C {lab_pin.sym} 3240 -330 0 0 {name=l120 lab=vss}
C {capa.sym} 3120 -240 0 0 {name=Cw3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 -270 0 0 {name=l121 lab=pgate}
C {lab_pin.sym} 3120 -210 0 0 {name=l122 lab=vss}
C {capa.sym} 3240 -240 0 0 {name=Cw4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 -270 0 0 {name=l123 lab=nmirror_source}
C {lab_pin.sym} 3240 -210 0 0 {name=l124 lab=vss}
C {capa.sym} 3120 -120 0 0 {name=Cw5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 -150 0 0 {name=l125 lab=pdiode_source}
C {lab_pin.sym} 3120 -90 0 0 {name=l126 lab=vss}
C {capa.sym} 3240 -120 0 0 {name=Cw6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 -150 0 0 {name=l127 lab=ictle}
C {lab_pin.sym} 3240 -90 0 0 {name=l128 lab=vss}
C {capa.sym} 3120 0 0 0 {name=Cw7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 -30 0 0 {name=l129 lab=ibuf}
C {lab_pin.sym} 3120 30 0 0 {name=l130 lab=vss}
C {capa.sym} 3240 0 0 0 {name=Cw8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 -30 0 0 {name=l131 lab=ilad0}
C {lab_pin.sym} 3240 30 0 0 {name=l132 lab=vss}
C {capa.sym} 3120 120 0 0 {name=Cw9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 90 0 0 {name=l133 lab=ilad1}
C {lab_pin.sym} 3120 150 0 0 {name=l134 lab=vss}
C {capa.sym} 3240 120 0 0 {name=Cw10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 90 0 0 {name=l135 lab=ilad2}
C {lab_pin.sym} 3240 150 0 0 {name=l136 lab=vss}
C {capa.sym} 3120 240 0 0 {name=Cw11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 210 0 0 {name=l137 lab=ilad3}
C {lab_pin.sym} 3120 270 0 0 {name=l138 lab=vss}
C {capa.sym} 3240 240 0 0 {name=Cw12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 210 0 0 {name=l139 lab=ictle_source}
C {lab_pin.sym} 3240 270 0 0 {name=l140 lab=vss}
C {capa.sym} 3120 360 0 0 {name=Cw13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 330 0 0 {name=l141 lab=ibuf_source}
C {lab_pin.sym} 3120 390 0 0 {name=l142 lab=vss}
C {capa.sym} 3240 360 0 0 {name=Cw14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 330 0 0 {name=l143 lab=ilad0_source}
C {lab_pin.sym} 3240 390 0 0 {name=l144 lab=vss}
C {capa.sym} 3120 480 0 0 {name=Cw15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 450 0 0 {name=l145 lab=ilad1_source}
C {lab_pin.sym} 3120 510 0 0 {name=l146 lab=vss}
C {capa.sym} 3240 480 0 0 {name=Cw16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 450 0 0 {name=l147 lab=ilad2_source}
C {lab_pin.sym} 3240 510 0 0 {name=l148 lab=vss}
C {capa.sym} 3120 600 0 0 {name=Cw17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 570 0 0 {name=l149 lab=ilad3_source}
C {lab_pin.sym} 3120 630 0 0 {name=l150 lab=vss}
C {capa.sym} 3240 600 0 0 {name=Cw18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 570 0 0 {name=l151 lab=vref}
C {lab_pin.sym} 3240 630 0 0 {name=l152 lab=vss}
C {capa.sym} 3120 720 0 0 {name=Cw19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 690 0 0 {name=l153 lab=amp_tail}
C {lab_pin.sym} 3120 750 0 0 {name=l154 lab=vss}
C {capa.sym} 3240 720 0 0 {name=Cw20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 690 0 0 {name=l155 lab=sense_mid}
C {lab_pin.sym} 3240 750 0 0 {name=l156 lab=vss}
C {capa.sym} 3120 840 0 0 {name=Cw21 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 810 0 0 {name=l157 lab=ref_mid}
C {lab_pin.sym} 3120 870 0 0 {name=l158 lab=vss}
C {capa.sym} 3240 840 0 0 {name=Cw22 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 810 0 0 {name=l159 lab=amp_mirror}
C {lab_pin.sym} 3240 870 0 0 {name=l160 lab=vss}
C {capa.sym} 3120 960 0 0 {name=Cw23 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 930 0 0 {name=l161 lab=mirror_mid_a}
C {lab_pin.sym} 3120 990 0 0 {name=l162 lab=vss}
C {capa.sym} 3240 960 0 0 {name=Cw24 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 930 0 0 {name=l163 lab=mirror_mid_b}
C {lab_pin.sym} 3240 990 0 0 {name=l164 lab=vss}
C {capa.sym} 3120 1080 0 0 {name=Cw25 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 1050 0 0 {name=l165 lab=mirror_source_a}
C {lab_pin.sym} 3120 1110 0 0 {name=l166 lab=vss}
C {capa.sym} 3240 1080 0 0 {name=Cw26 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 1050 0 0 {name=l167 lab=mirror_source_b}
C {lab_pin.sym} 3240 1110 0 0 {name=l168 lab=vss}
C {capa.sym} 3120 1200 0 0 {name=Cw27 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 1170 0 0 {name=l169 lab=tailgate}
C {lab_pin.sym} 3120 1230 0 0 {name=l170 lab=vss}
C {capa.sym} 3240 1200 0 0 {name=Cw28 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 1170 0 0 {name=l171 lab=replica_drain}
C {lab_pin.sym} 3240 1230 0 0 {name=l172 lab=vss}
C {capa.sym} 3120 1320 0 0 {name=Cw29 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 1290 0 0 {name=l173 lab=replica_sink_source}
C {lab_pin.sym} 3120 1350 0 0 {name=l174 lab=vss}
C {capa.sym} 3240 1320 0 0 {name=Cw30 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 1290 0 0 {name=l175 lab=vcm}
C {lab_pin.sym} 3240 1350 0 0 {name=l176 lab=vss}
T {constant-gm core} 3600 -480 0 0 0.4 0.4 {}
C {pfet.sym} 3640 -360 0 0 {name=Mgmmirror model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 3660 -330 0 1 {name=l177 lab=gm_ngate}
C {lab_pin.sym} 3620 -360 0 0 {name=l178 lab=gm_pgate}
C {lab_pin.sym} 3660 -390 0 1 {name=l179 lab=gm_mirror_source}
C {lab_pin.sym} 3660 -360 0 1 {name=l180 lab=vdd}
C {res.sym} 3640 -140 0 0 {name=Rgmmirror value="\{15k*rfac\}" m=1}
C {lab_pin.sym} 3640 -170 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 3640 -110 0 0 {name=l182 lab=gm_mirror_source}
C {pfet.sym} 3640 80 0 0 {name=Mgmdiode model=pmos_lvt nfin=10 nf=1 m=10}
C {lab_pin.sym} 3660 110 0 1 {name=l183 lab=gm_pgate}
C {lab_pin.sym} 3620 80 0 0 {name=l184 lab=gm_pgate}
C {lab_pin.sym} 3660 50 0 1 {name=l185 lab=gm_diode_source}
C {lab_pin.sym} 3660 80 0 1 {name=l186 lab=vdd}
C {res.sym} 3640 300 0 0 {name=Rgmdiode value="\{15k*rfac\}" m=1}
C {lab_pin.sym} 3640 270 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 3640 330 0 0 {name=l188 lab=gm_diode_source}
T {10 uA a branch, 0.15 V of degeneration as at ictle} 3700 -430 0 0 0.2 0.2 {}
C {nfet.sym} 3640 520 0 0 {name=Mgmunit model=nmos_lvt nfin=12 nf=1 m=16}
C {lab_pin.sym} 3660 490 0 1 {name=l189 lab=gm_ngate}
C {lab_pin.sym} 3620 520 0 0 {name=l190 lab=gm_ngate}
C {lab_pin.sym} 3660 550 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3660 520 0 1 {name=l192 lab=vss}
C {nfet.sym} 3640 740 0 0 {name=Mgmlarge model=nmos_lvt nfin=12 nf=1 m=128}
C {lab_pin.sym} 3660 710 0 1 {name=l193 lab=gm_pgate}
C {lab_pin.sym} 3620 740 0 0 {name=l194 lab=gm_ngate}
C {lab_pin.sym} 3660 770 0 1 {name=l195 lab=gm_source}
C {lab_pin.sym} 3660 740 0 1 {name=l196 lab=vss}
T {N = 8, under 0.1 uA a fin keeps both in weak inversion at every corner} 3700 470 0 0 0.2 0.2 {}
T {192 and 1536 fins, about 3 % current sigma from the pair} 3700 690 0 0 0.2 0.2 {}
C {res.sym} 3640 960 0 0 {name=Rgm value="\{6k*rfac\}" m=1}
C {lab_pin.sym} 3640 930 0 0 {name=l197 lab=gm_source}
C {lab_pin.sym} 3640 990 0 0 {name=l198 lab=vss}
T {ln(8) n kT/q over 6k, trimmed for 20 uA at ictle at tt} 3700 910 0 0 0.2 0.2 {}
T {start-up} 4120 -480 0 0 0.4 0.4 {}
C {res.sym} 4160 -360 0 0 {name=Rstart value="\{500k*rfac\}" m=1}
C {lab_pin.sym} 4160 -390 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 4160 -330 0 0 {name=l200 lab=startup}
T {1.4 uA, the only start-up current once running} 4220 -430 0 0 0.2 0.2 {}
C {nfet.sym} 4160 -140 0 0 {name=Mstartsense model=nmos_lvt nfin=10 nf=1 m=8}
C {lab_pin.sym} 4180 -170 0 1 {name=l201 lab=startup}
C {lab_pin.sym} 4140 -140 0 0 {name=l202 lab=gm_ngate}
C {lab_pin.sym} 4180 -110 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 4180 -140 0 1 {name=l204 lab=vss}
T {sinks about 4 uA at the running gate, holds startup near 12 mV} 4220 -210 0 0 0.2 0.2 {}
C {nfet.sym} 4160 80 0 0 {name=Mstart model=nmos_rvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 4180 50 0 1 {name=l205 lab=gm_pgate}
C {lab_pin.sym} 4140 80 0 0 {name=l206 lab=startup}
C {lab_pin.sym} 4180 110 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4180 80 0 1 {name=l208 lab=vss}
T {rvt, so it leaks nothing into the core once off} 4220 10 0 0 0.2 0.2 {}
C {capa.sym} 3120 1440 0 0 {name=Cw31 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 1410 0 0 {name=l209 lab=gm_ngate}
C {lab_pin.sym} 3120 1470 0 0 {name=l210 lab=vss}
C {capa.sym} 3240 1440 0 0 {name=Cw32 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 1410 0 0 {name=l211 lab=gm_pgate}
C {lab_pin.sym} 3240 1470 0 0 {name=l212 lab=vss}
C {capa.sym} 3120 1560 0 0 {name=Cw33 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 1530 0 0 {name=l213 lab=gm_mirror_source}
C {lab_pin.sym} 3120 1590 0 0 {name=l214 lab=vss}
C {capa.sym} 3240 1560 0 0 {name=Cw34 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 1530 0 0 {name=l215 lab=gm_diode_source}
C {lab_pin.sym} 3240 1590 0 0 {name=l216 lab=vss}
C {capa.sym} 3120 1680 0 0 {name=Cw35 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3120 1650 0 0 {name=l217 lab=gm_source}
C {lab_pin.sym} 3120 1710 0 0 {name=l218 lab=vss}
C {capa.sym} 3240 1680 0 0 {name=Cw36 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3240 1650 0 0 {name=l219 lab=startup}
C {lab_pin.sym} 3240 1710 0 0 {name=l220 lab=vss}
