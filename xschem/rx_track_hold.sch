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
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_slvt nfin=16 nf=28 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {nfet.sym} 200 0 0 0 {name=M2 model=nmos_slvt nfin=8 nf=28 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {capa.sym} 400 0 0 0 {name=C1 value="\{5f*cfac\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {nfet.sym} 0 300 0 0 {name=M3 model=nmos_slvt nfin=16 nf=28 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=inn}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=ck}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=vss}
C {nfet.sym} 200 300 0 0 {name=M4 model=nmos_slvt nfin=8 nf=28 m=1}
C {lab_pin.sym} 220 270 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=ckb}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 220 300 0 1 {name=l18 lab=vss}
C {capa.sym} 400 300 0 0 {name=C2 value="\{5f*cfac\}" m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=vss}
T {Switches slvt 448 fins, about 22 ohm at ss, 12.5 GHz behind 40 ohm} -60 -120 0 0 0.2 0.2 {}
T {Dummies half size on ckb, drain and source on the hold node, take back the injected charge} -60 -95 0 0 0.2 0.2 {}
T {Hold 5 fF only, because the 15 comparator gates (150 to 210 fF) already hold the sample and more costs bandwidth} -60 -70 0 0 0.2 0.2 {}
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
C {nfet.sym} 0 600 0 0 {name=M5 model=nmos_slvt nfin=8 nf=4 m=1}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=reset}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
C {nfet.sym} 200 600 0 0 {name=M6 model=nmos_lvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=reset}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 220 630 0 1 {name=l39 lab=ckr}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=vss}
C {pfet.sym} 400 600 0 0 {name=M7 model=pmos_lvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=ckr}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=reset}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=vdd}
C {nfet.sym} 600 600 0 0 {name=M8 model=nmos_lvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 620 570 0 1 {name=l51 lab=reset}
C {lab_pin.sym} 580 600 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l54 lab=vss}
T {M5 shorts the hold nodes once ckr rises during hold, after the decision, until ck rises; one device between them keeps its charge common mode} -60 480 0 0 0.2 0.2 {}
T {M6 and M7 pass ckr to the reset gate during hold, M8 holds it low while tracking, so no node is left floating} -60 505 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C9 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l45 lab=ckr}
C {lab_pin.sym} 1200 30 0 0 {name=l46 lab=vss}
C {capa.sym} 1300 0 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l47 lab=reset}
C {lab_pin.sym} 1300 30 0 0 {name=l48 lab=vss}
