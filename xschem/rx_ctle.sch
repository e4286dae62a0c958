v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=peak0}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=peak1}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=ibias}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
C {res.sym} 0 -300 0 0 {name=R1 value="\{312*rfac\}" m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l11 lab=outn}
C {res.sym} 300 -300 0 0 {name=R2 value="\{312*rfac\}" m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l13 lab=outp}
T {R1, R2: 312 ohm keeps the ff_cold peak under 150 mV at the T/H, outputs 0.19 V below vdd} 20 -360 0 0 0.25 0.25 {}
C {nfet.sym} -20 -180 0 0 {name=M1 model=nmos_slvt nfin=4 nf=90 m=1}
C {lab_pin.sym} 0 -210 0 1 {name=l14 lab=outn}
C {lab_pin.sym} -40 -180 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 0 -150 0 1 {name=l16 lab=sp}
C {lab_pin.sym} 0 -180 0 1 {name=l17 lab=vss}
C {nfet.sym} 320 -180 0 0 {name=M2 model=nmos_slvt nfin=4 nf=90 m=1}
C {lab_pin.sym} 340 -210 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 300 -180 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 340 -150 0 1 {name=l20 lab=sn}
C {lab_pin.sym} 340 -180 0 1 {name=l21 lab=vss}
T {M1, M2: slvt, 360 fins in weak inversion, so the tails keep 0.19 V at ss_cold} -200 -140 0 0 0.25 0.25 {}
C {res.sym} 150 -80 0 0 {name=R3 value="\{1.1k*rfac\}" m=1}
C {lab_pin.sym} 150 -110 0 0 {name=l22 lab=mp}
C {lab_pin.sym} 150 -50 0 0 {name=l23 lab=mn}
C {res.sym} 1500 -200 0 0 {name=R8 value="\{114*rfac\}" m=1}
C {lab_pin.sym} 1500 -230 0 0 {name=l82 lab=sp}
C {lab_pin.sym} 1500 -170 0 0 {name=l83 lab=mp}
C {capa.sym} 1560 -200 0 0 {name=C7 value="\{3.5p*cfac\}" m=1}
C {lab_pin.sym} 1560 -230 0 0 {name=l84 lab=sp}
C {lab_pin.sym} 1560 -170 0 0 {name=l85 lab=mp}
C {res.sym} 1500 0 0 0 {name=R9 value="\{114*rfac\}" m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l86 lab=mn}
C {lab_pin.sym} 1500 30 0 0 {name=l87 lab=sn}
C {capa.sym} 1560 0 0 0 {name=C8 value="\{3.5p*cfac\}" m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l88 lab=mn}
C {lab_pin.sym} 1560 30 0 0 {name=l89 lab=sn}
T {R8, R9 with C7, C8: zero near 400 MHz and 1.5 dB of low-frequency boost for the channel's slow tail} 1480 200 0 0 0.25 0.25 {}
T {C7, C8: 3.5 pF, large because the boost sets the sections at 114 ohm} 1480 220 0 0 0.25 0.25 {}
C {capa.sym} 230 -80 0 0 {name=C1 value="\{35f*cfac\}" m=1}
C {lab_pin.sym} 230 -110 0 0 {name=l24 lab=sp}
C {lab_pin.sym} 230 -50 0 0 {name=l25 lab=sn}
T {R3: gain -6.1 dB at DC and -4.5 dB at 1 GHz on code 1 at tt} 100 -20 0 0 0.25 0.25 {}
T {C1: lowest code, just under the ss_cold optimum of about 40 fF} 100 0 0 0 0.25 0.25 {}
C {capa.sym} 600 -200 0 0 {name=C2 value="\{32f*cfac\}" m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l26 lab=sp}
C {lab_pin.sym} 600 -170 0 0 {name=l27 lab=a0}
C {res.sym} 660 -200 0 0 {name=R4 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 660 -230 0 0 {name=l28 lab=sp}
C {lab_pin.sym} 660 -170 0 0 {name=l29 lab=a0}
C {nfet.sym} 620 -100 0 0 {name=M6 model=nmos_lvt nfin=4 nf=12 m=1}
C {lab_pin.sym} 640 -130 0 1 {name=l30 lab=a0}
C {lab_pin.sym} 600 -100 0 0 {name=l31 lab=peak0}
C {lab_pin.sym} 640 -70 0 1 {name=l32 lab=b0}
C {lab_pin.sym} 640 -100 0 1 {name=l33 lab=vss}
C {capa.sym} 600 0 0 0 {name=C3 value="\{32f*cfac\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 600 30 0 0 {name=l35 lab=sn}
C {res.sym} 660 0 0 0 {name=R5 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 660 -30 0 0 {name=l36 lab=b0}
C {lab_pin.sym} 660 30 0 0 {name=l37 lab=sn}
C {capa.sym} 900 -200 0 0 {name=C4 value="\{78f*cfac\}" m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l38 lab=sp}
C {lab_pin.sym} 900 -170 0 0 {name=l39 lab=a1}
C {res.sym} 960 -200 0 0 {name=R6 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 960 -230 0 0 {name=l40 lab=sp}
C {lab_pin.sym} 960 -170 0 0 {name=l41 lab=a1}
C {nfet.sym} 920 -100 0 0 {name=M7 model=nmos_lvt nfin=4 nf=30 m=1}
C {lab_pin.sym} 940 -130 0 1 {name=l42 lab=a1}
C {lab_pin.sym} 900 -100 0 0 {name=l43 lab=peak1}
C {lab_pin.sym} 940 -70 0 1 {name=l44 lab=b1}
C {lab_pin.sym} 940 -100 0 1 {name=l45 lab=vss}
C {capa.sym} 900 0 0 0 {name=C5 value="\{78f*cfac\}" m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 900 30 0 0 {name=l47 lab=sn}
C {res.sym} 960 0 0 0 {name=R7 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l48 lab=b1}
C {lab_pin.sym} 960 30 0 0 {name=l49 lab=sn}
T {C2..C5, C21, C22: series pairs add 16 fF (peak0), 39 fF (peak1) and 17 fF (both), so the codes are 35, 51, 74, 107 fF} 580 60 0 0 0.25 0.25 {}
T {Codes step by 1.45 times because rfac x cfac moves the zero 1.8 times from ss_cold to ff_hot, which puts every corner's optimum inside the range} 580 80 0 0 0.25 0.25 {}
T {M6, M7: lvt, 48 and 120 fins, each well below the impedance of its capacitors at 4 GHz} 580 100 0 0 0.25 0.25 {}
T {R4..R7: hold the switch nodes at the source voltage, 100 kohm across R3 costs 1 %} 580 120 0 0 0.25 0.25 {}
C {nfet.sym} -20 100 0 0 {name=M3 model=nmos_lvt nfin=4 nf=120 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l50 lab=sp}
C {lab_pin.sym} -40 100 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 0 130 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 0 100 0 1 {name=l53 lab=vss}
C {nfet.sym} 320 100 0 0 {name=M4 model=nmos_lvt nfin=4 nf=120 m=1}
C {lab_pin.sym} 340 70 0 1 {name=l54 lab=sn}
C {lab_pin.sym} 300 100 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 340 130 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 340 100 0 1 {name=l57 lab=vss}
T {M3, M4: 30:1 mirror of ictle, weak inversion, saturated above 0.12 V} -20 160 0 0 0.25 0.25 {}
C {nfet.sym} -320 100 0 0 {name=M5 model=nmos_lvt nfin=4 nf=4 m=1}
C {lab_pin.sym} -300 70 0 1 {name=l58 lab=ibias}
C {lab_pin.sym} -340 100 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} -300 130 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -300 100 0 1 {name=l61 lab=vss}
C {capa.sym} -200 100 0 0 {name=C6 value="\{500f*cfac\}" m=1}
C {lab_pin.sym} -200 70 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} -200 130 0 0 {name=l63 lab=vss}
T {M5: 16 fins to keep the common current error small} -340 160 0 0 0.25 0.25 {}
T {C6: filters the bias line, pole near 150 MHz} -340 180 0 0 0.25 0.25 {}
C {capa.sym} -300 400 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -300 370 0 0 {name=l64 lab=outp}
C {lab_pin.sym} -300 430 0 0 {name=l65 lab=vss}
C {capa.sym} -230 400 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -230 370 0 0 {name=l66 lab=outn}
C {lab_pin.sym} -230 430 0 0 {name=l67 lab=vss}
C {capa.sym} -160 400 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -160 370 0 0 {name=l68 lab=sp}
C {lab_pin.sym} -160 430 0 0 {name=l69 lab=vss}
C {capa.sym} -90 400 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -90 370 0 0 {name=l70 lab=sn}
C {lab_pin.sym} -90 430 0 0 {name=l71 lab=vss}
C {capa.sym} -20 400 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} -20 370 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} -20 430 0 0 {name=l73 lab=vss}
C {capa.sym} 50 400 0 0 {name=C15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 50 370 0 0 {name=l74 lab=a0}
C {lab_pin.sym} 50 430 0 0 {name=l75 lab=vss}
C {capa.sym} 120 400 0 0 {name=C16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 120 370 0 0 {name=l76 lab=b0}
C {lab_pin.sym} 120 430 0 0 {name=l77 lab=vss}
C {capa.sym} 190 400 0 0 {name=C17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 190 370 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 190 430 0 0 {name=l79 lab=vss}
C {capa.sym} 260 400 0 0 {name=C18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 260 370 0 0 {name=l80 lab=b1}
C {lab_pin.sym} 260 430 0 0 {name=l81 lab=vss}
C {capa.sym} 330 400 0 0 {name=C19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 330 370 0 0 {name=l90 lab=mp}
C {lab_pin.sym} 330 430 0 0 {name=l91 lab=vss}
C {capa.sym} 400 400 0 0 {name=C20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 400 370 0 0 {name=l92 lab=mn}
C {lab_pin.sym} 400 430 0 0 {name=l93 lab=vss}
C {capa.sym} 1200 -200 0 0 {name=C21 value="\{34f*cfac\}" m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l94 lab=sp}
C {lab_pin.sym} 1200 -170 0 0 {name=l95 lab=a2}
C {res.sym} 1260 -200 0 0 {name=R10 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 1260 -230 0 0 {name=l96 lab=sp}
C {lab_pin.sym} 1260 -170 0 0 {name=l97 lab=a2}
C {nfet.sym} 1220 -100 0 0 {name=M8 model=nmos_lvt nfin=4 nf=28 m=1}
C {lab_pin.sym} 1240 -130 0 1 {name=l98 lab=a2}
C {lab_pin.sym} 1200 -100 0 0 {name=l99 lab=peak0}
C {lab_pin.sym} 1240 -70 0 1 {name=l100 lab=m2}
C {lab_pin.sym} 1240 -100 0 1 {name=l101 lab=vss}
C {nfet.sym} 1220 0 0 0 {name=M9 model=nmos_lvt nfin=4 nf=28 m=1}
C {lab_pin.sym} 1240 -30 0 1 {name=l102 lab=m2}
C {lab_pin.sym} 1200 0 0 0 {name=l103 lab=peak1}
C {lab_pin.sym} 1240 30 0 1 {name=l104 lab=b2}
C {lab_pin.sym} 1240 0 0 1 {name=l105 lab=vss}
C {res.sym} 1320 -30 0 0 {name=R11 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 1320 -60 0 0 {name=l106 lab=a2}
C {lab_pin.sym} 1320 0 0 0 {name=l107 lab=m2}
C {capa.sym} 1200 100 0 0 {name=C22 value="\{34f*cfac\}" m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l108 lab=b2}
C {lab_pin.sym} 1200 130 0 0 {name=l109 lab=sn}
C {res.sym} 1260 100 0 0 {name=R12 value="\{50k*rfac\}" m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l110 lab=b2}
C {lab_pin.sym} 1260 130 0 0 {name=l111 lab=sn}
T {M8, M9: 112 fins each, in series so that C21, C22 join only at code 3 and lift it to the ff_hot optimum} 1180 160 0 0 0.25 0.25 {}
T {R11: holds m2 at the source voltage while both switches are open} 1180 180 0 0 0.25 0.25 {}
C {capa.sym} 470 400 0 0 {name=C23 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 470 370 0 0 {name=l112 lab=a2}
C {lab_pin.sym} 470 430 0 0 {name=l113 lab=vss}
C {capa.sym} 540 400 0 0 {name=C24 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 540 370 0 0 {name=l114 lab=m2}
C {lab_pin.sym} 540 430 0 0 {name=l115 lab=vss}
C {capa.sym} 610 400 0 0 {name=C25 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 610 370 0 0 {name=l116 lab=b2}
C {lab_pin.sym} 610 430 0 0 {name=l117 lab=vss}
