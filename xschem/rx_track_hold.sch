v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ckb}
C {ipin.sym} -400 -230 0 0 {name=p9 lab=ckr}
C {opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_slvt nfin=16 nf=42 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=M2 model=nmos_slvt nfin=8 nf=42 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {capa.sym} 400 0 0 0 {name=C1 value="\{5f*cfac\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {nfet.sym} 0 300 0 0 {name=M3 model=nmos_slvt nfin=16 nf=42 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=inn}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=ck}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=vss}
C {nfet.sym} 200 300 0 0 {name=M4 model=nmos_slvt nfin=8 nf=42 m=1}
C {lab_pin.sym} 220 270 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=ckb}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 220 300 0 1 {name=l18 lab=vss}
C {capa.sym} 400 300 0 0 {name=C2 value="\{5f*cfac\}" m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=vss}
T {Switches slvt 672 fins, about 15 ohm at ss, half the tracking delay behind the 165-finger followers at ss; more fins load the buffer as much as they save} -60 -120 0 0 0.2 0.2 {}
T {Dummies half size on ckb, drain and source on the hold node, take back the injected charge} -60 -95 0 0 0.2 0.2 {}
T {Hold 5 fF only, because the 15 comparators (about 370 fF a side) already hold the sample and more costs bandwidth} -60 -70 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C3 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=vss}
C {capa.sym} 700 0 0 0 {name=C4 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 700 30 0 0 {name=l24 lab=vss}
C {capa.sym} 800 0 0 0 {name=C5 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=vss}
C {capa.sym} 900 0 0 0 {name=C6 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 900 30 0 0 {name=l28 lab=vss}
C {capa.sym} 1000 0 0 0 {name=C7 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 1000 30 0 0 {name=l30 lab=vss}
C {capa.sym} 1100 0 0 0 {name=C8 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l31 lab=ckb}
C {lab_pin.sym} 1100 30 0 0 {name=l32 lab=vss}
T {wire loads} 560 60 0 0 0.2 0.2 {}
C {pfet.sym} 0 540 0 0 {name=M5 model=pmos_lvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 20 510 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=ckr}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=ckrb}
C {lab_pin.sym} 20 540 0 1 {name=l36 lab=vdd}
C {nfet.sym} 0 660 0 0 {name=M6 model=nmos_lvt nfin=6 nf=1 m=1}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=ckrb}
C {lab_pin.sym} -20 660 0 0 {name=l38 lab=ckr}
C {lab_pin.sym} 20 690 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l40 lab=vss}
C {pfet.sym} 200 540 0 0 {name=M7 model=pmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 220 510 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 180 540 0 0 {name=l42 lab=ckrb}
C {lab_pin.sym} 220 570 0 1 {name=l43 lab=nor_mid}
C {lab_pin.sym} 220 540 0 1 {name=l44 lab=vdd}
C {pfet.sym} 200 640 0 0 {name=M8 model=pmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 220 610 0 1 {name=l51 lab=nor_mid}
C {lab_pin.sym} 180 640 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 220 670 0 1 {name=l53 lab=reset}
C {lab_pin.sym} 220 640 0 1 {name=l54 lab=vdd}
C {nfet.sym} 200 760 0 0 {name=M9 model=nmos_slvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 220 730 0 1 {name=l55 lab=reset}
C {lab_pin.sym} 180 760 0 0 {name=l56 lab=ck}
C {lab_pin.sym} 220 790 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 220 760 0 1 {name=l58 lab=vss}
C {nfet.sym} 400 760 0 0 {name=M10 model=nmos_lvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 420 730 0 1 {name=l59 lab=reset}
C {lab_pin.sym} 380 760 0 0 {name=l60 lab=ckrb}
C {lab_pin.sym} 420 790 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 760 0 1 {name=l62 lab=vss}
C {nfet.sym} 600 640 0 0 {name=M11 model=nmos_slvt nfin=8 nf=20 m=1}
C {lab_pin.sym} 620 610 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 580 640 0 0 {name=l64 lab=reset}
C {lab_pin.sym} 620 670 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 620 640 0 1 {name=l66 lab=vss}
T {Reset NOR of ck and inverted ckr, high once the previous slice's ck rises (about 125 ps after sampling) until ck rises} -60 440 0 0 0.2 0.2 {}
T {One reset device of 160 fins across the hold nodes leaves 0.2 to 0.6 mV of 250 mV at the slow corners; three in series would need 9 times the fins} -60 460 0 0 0.2 0.2 {}
T {Strong ck pull-down ends the reset as the switches turn on} -60 480 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C9 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l45 lab=ckr}
C {lab_pin.sym} 1200 30 0 0 {name=l46 lab=vss}
C {capa.sym} 1300 0 0 0 {name=C10 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l47 lab=reset}
C {lab_pin.sym} 1300 30 0 0 {name=l48 lab=vss}
C {capa.sym} 1400 0 0 0 {name=C11 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l49 lab=ckrb}
C {lab_pin.sym} 1400 30 0 0 {name=l50 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C12 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l67 lab=nor_mid}
C {lab_pin.sym} 1500 30 0 0 {name=l68 lab=vss}
