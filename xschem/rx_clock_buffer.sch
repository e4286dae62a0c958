v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ph}
C {opin.sym} -400 -280 0 0 {name=p2 lab=ck}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ckc}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=MP1 model=pmos_lvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=phb}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=ph}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=MN1 model=nmos_lvt nfin=10 nf=1 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=phb}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=ph}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 -60 0 0 {name=MP2 model=pmos_lvt nfin=48 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=phb}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {nfet.sym} 200 60 0 0 {name=MN2 model=nmos_lvt nfin=36 nf=1 m=1}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=phb}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {nfet.sym} 0 300 0 0 {name=MNT model=nmos_lvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=ph}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=ph_pass}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
C {pfet.sym} 0 450 0 0 {name=MPT model=pmos_lvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 20 480 0 1 {name=l21 lab=ph_pass}
C {lab_pin.sym} -20 450 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l23 lab=ph}
C {lab_pin.sym} 20 450 0 1 {name=l24 lab=vdd}
C {pfet.sym} 200 300 0 0 {name=MP3 model=pmos_lvt nfin=14 nf=1 m=1}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=ckb}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=ph_pass}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vdd}
C {nfet.sym} 200 420 0 0 {name=MN3 model=nmos_lvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 220 390 0 1 {name=l29 lab=ckb}
C {lab_pin.sym} 180 420 0 0 {name=l30 lab=ph_pass}
C {lab_pin.sym} 220 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l32 lab=vss}
C {pfet.sym} 400 -60 0 0 {name=MPK1 model=pmos_lvt nfin=6 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=ckb}
C {lab_pin.sym} 380 -60 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 420 -90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l36 lab=vdd}
C {nfet.sym} 400 60 0 0 {name=MNK1 model=nmos_lvt nfin=6 nf=1 m=1}
C {lab_pin.sym} 420 30 0 1 {name=l37 lab=ckb}
C {lab_pin.sym} 380 60 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 420 90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l40 lab=vss}
C {pfet.sym} 400 300 0 0 {name=MPK2 model=pmos_lvt nfin=6 nf=1 m=1}
C {lab_pin.sym} 420 330 0 1 {name=l41 lab=ck}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 420 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l44 lab=vdd}
C {nfet.sym} 400 420 0 0 {name=MNK2 model=nmos_lvt nfin=6 nf=1 m=1}
C {lab_pin.sym} 420 390 0 1 {name=l45 lab=ck}
C {lab_pin.sym} 380 420 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 420 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l48 lab=vss}
T {I1 n10 p12, first stage, light load on ph} -60 -220 0 0 0.2 0.2 {}
T {I2 n36 p48, 12 ps edges into two 448-fin switch gates and 8 fF of wire} -60 -195 0 0 0.2 0.2 {}
T {Always-on gate n12 p12 stands in for I1, so ckb lines up with ck} -60 200 0 0 0.2 0.2 {}
T {I3 n24 p14, weak pull-up lands the ckb rise just after the ck fall} -60 225 0 0 0.2 0.2 {}
T {K1 and K2 n6 p6, cross-coupled to pull the ck and ckb edges together} -60 -170 0 0 0.2 0.2 {}
T {D1 to D4 n2 to n3, delay so that ckc rises about 25 ps after ck falls} -60 560 0 0 0.2 0.2 {}
T {D5 to D7 n6, n16, n48, taper into about 100 fF of comparator clock pins} -60 585 0 0 0.2 0.2 {}
C {pfet.sym} 0 660 0 0 {name=MPD1 model=pmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=delay1}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=ph}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vdd}
C {nfet.sym} 0 780 0 0 {name=MND1 model=nmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 750 0 1 {name=l53 lab=delay1}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=ph}
C {lab_pin.sym} 20 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l56 lab=vss}
C {pfet.sym} 200 660 0 0 {name=MPD2 model=pmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 690 0 1 {name=l57 lab=delay2}
C {lab_pin.sym} 180 660 0 0 {name=l58 lab=delay1}
C {lab_pin.sym} 220 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 220 660 0 1 {name=l60 lab=vdd}
C {nfet.sym} 200 780 0 0 {name=MND2 model=nmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 750 0 1 {name=l61 lab=delay2}
C {lab_pin.sym} 180 780 0 0 {name=l62 lab=delay1}
C {lab_pin.sym} 220 810 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l64 lab=vss}
C {pfet.sym} 400 660 0 0 {name=MPD3 model=pmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 690 0 1 {name=l65 lab=delay3}
C {lab_pin.sym} 380 660 0 0 {name=l66 lab=delay2}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 420 660 0 1 {name=l68 lab=vdd}
C {nfet.sym} 400 780 0 0 {name=MND3 model=nmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 750 0 1 {name=l69 lab=delay3}
C {lab_pin.sym} 380 780 0 0 {name=l70 lab=delay2}
C {lab_pin.sym} 420 810 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=l72 lab=vss}
C {pfet.sym} 600 660 0 0 {name=MPD4 model=pmos_lvt nfin=3 nf=1 m=1}
C {lab_pin.sym} 620 690 0 1 {name=l73 lab=delay4}
C {lab_pin.sym} 580 660 0 0 {name=l74 lab=delay3}
C {lab_pin.sym} 620 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 660 0 1 {name=l76 lab=vdd}
C {nfet.sym} 600 780 0 0 {name=MND4 model=nmos_lvt nfin=3 nf=1 m=1}
C {lab_pin.sym} 620 750 0 1 {name=l77 lab=delay4}
C {lab_pin.sym} 580 780 0 0 {name=l78 lab=delay3}
C {lab_pin.sym} 620 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l80 lab=vss}
C {pfet.sym} 800 660 0 0 {name=MPD5 model=pmos_lvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 820 690 0 1 {name=l81 lab=delay5}
C {lab_pin.sym} 780 660 0 0 {name=l82 lab=delay4}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 660 0 1 {name=l84 lab=vdd}
C {nfet.sym} 800 780 0 0 {name=MND5 model=nmos_lvt nfin=6 nf=1 m=1}
C {lab_pin.sym} 820 750 0 1 {name=l85 lab=delay5}
C {lab_pin.sym} 780 780 0 0 {name=l86 lab=delay4}
C {lab_pin.sym} 820 810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l88 lab=vss}
C {pfet.sym} 1000 660 0 0 {name=MPD6 model=pmos_lvt nfin=20 nf=1 m=1}
C {lab_pin.sym} 1020 690 0 1 {name=l89 lab=delay6}
C {lab_pin.sym} 980 660 0 0 {name=l90 lab=delay5}
C {lab_pin.sym} 1020 630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1020 660 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1000 780 0 0 {name=MND6 model=nmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 1020 750 0 1 {name=l93 lab=delay6}
C {lab_pin.sym} 980 780 0 0 {name=l94 lab=delay5}
C {lab_pin.sym} 1020 810 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1020 780 0 1 {name=l96 lab=vss}
C {pfet.sym} 1200 660 0 0 {name=MPD7 model=pmos_lvt nfin=60 nf=1 m=1}
C {lab_pin.sym} 1220 690 0 1 {name=l97 lab=ckc}
C {lab_pin.sym} 1180 660 0 0 {name=l98 lab=delay6}
C {lab_pin.sym} 1220 630 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 660 0 1 {name=l100 lab=vdd}
C {nfet.sym} 1200 780 0 0 {name=MND7 model=nmos_lvt nfin=48 nf=1 m=1}
C {lab_pin.sym} 1220 750 0 1 {name=l101 lab=ckc}
C {lab_pin.sym} 1180 780 0 0 {name=l102 lab=delay6}
C {lab_pin.sym} 1220 810 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l104 lab=vss}
C {capa.sym} 1200 0 0 0 {name=C1 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l105 lab=ph}
C {lab_pin.sym} 1200 30 0 0 {name=l106 lab=vss}
C {capa.sym} 1300 0 0 0 {name=C2 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l107 lab=phb}
C {lab_pin.sym} 1300 30 0 0 {name=l108 lab=vss}
C {capa.sym} 1400 0 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l109 lab=ph_pass}
C {lab_pin.sym} 1400 30 0 0 {name=l110 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l111 lab=ck}
C {lab_pin.sym} 1500 30 0 0 {name=l112 lab=vss}
C {capa.sym} 1600 0 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l113 lab=ckb}
C {lab_pin.sym} 1600 30 0 0 {name=l114 lab=vss}
C {capa.sym} 1700 0 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l115 lab=delay1}
C {lab_pin.sym} 1700 30 0 0 {name=l116 lab=vss}
C {capa.sym} 1800 0 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l117 lab=delay2}
C {lab_pin.sym} 1800 30 0 0 {name=l118 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l119 lab=delay3}
C {lab_pin.sym} 1900 30 0 0 {name=l120 lab=vss}
C {capa.sym} 2000 0 0 0 {name=C9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l121 lab=delay4}
C {lab_pin.sym} 2000 30 0 0 {name=l122 lab=vss}
C {capa.sym} 2100 0 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l123 lab=delay5}
C {lab_pin.sym} 2100 30 0 0 {name=l124 lab=vss}
C {capa.sym} 2200 0 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l125 lab=delay6}
C {lab_pin.sym} 2200 30 0 0 {name=l126 lab=vss}
C {capa.sym} 2300 0 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l127 lab=ckc}
C {lab_pin.sym} 2300 30 0 0 {name=l128 lab=vss}
T {wire loads} 1160 60 0 0 0.2 0.2 {}
