v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock} 0 -130 0 0 0.4 0.4 {}
T {clkb inverter 16 fins, 5 ps into the tail and resets. dummy driver 32 fins, so its fall tracks the tail rise} 0 -100 0 0 0.25 0.25 {}
C {pfet.sym} 60 0 0 0 {name=M1 model=pmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 80 30 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} 80 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 280 0 0 0 {name=M2 model=nmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 260 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 300 -30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 500 0 0 0 {name=M3 model=pmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=dummy}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 720 0 0 0 {name=M4 model=nmos_lvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 740 -30 0 1 {name=l14 lab=dummy}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
T {tail and inputs} 0 170 0 0 0.4 0.4 {}
T {inputs 256 fins, 1.7 mV sigma each, nf=8 as laid out (one instance, same run time as nfin=256). tail 128 fins for 43 ps at ss_hot} 0 200 0 0 0.25 0.25 {}
C {pfet.sym} 60 300 0 0 {name=M5 model=pmos_lvt nfin=128 nf=1 m=1}
C {lab_pin.sym} 40 300 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 80 330 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 80 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 80 300 0 1 {name=l20 lab=vdd}
C {pfet.sym} 280 300 0 0 {name=M6 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 260 300 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 300 330 0 1 {name=l22 lab=xp}
C {lab_pin.sym} 300 270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 300 300 0 1 {name=l24 lab=vdd}
C {pfet.sym} 500 300 0 0 {name=M7 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 480 300 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 520 330 0 1 {name=l26 lab=xn}
C {lab_pin.sym} 520 270 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=vdd}
C {pfet.sym} 720 300 0 0 {name=M8 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 700 300 0 0 {name=l29 lab=refp_gate}
C {lab_pin.sym} 740 330 0 1 {name=l30 lab=xp}
C {lab_pin.sym} 740 270 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 740 300 0 1 {name=l32 lab=vdd}
C {pfet.sym} 940 300 0 0 {name=M9 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 920 300 0 0 {name=l33 lab=refn_gate}
C {lab_pin.sym} 960 330 0 1 {name=l34 lab=xn}
C {lab_pin.sym} 960 270 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 960 300 0 1 {name=l36 lab=vdd}
T {dummies} 0 470 0 0 0.4 0.4 {}
T {224 fins, channel on in reset and off in evaluation, so each input keeps its charge. 7/8 of the input size because the dummy overlap sees the full clock swing} 0 500 0 0 0.25 0.25 {}
C {pfet.sym} 60 600 0 0 {name=M10 model=pmos_lvt nfin=32 nf=7 m=1}
C {lab_pin.sym} 40 600 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 80 630 0 1 {name=l38 lab=dummy}
C {lab_pin.sym} 80 570 0 1 {name=l39 lab=dummy}
C {lab_pin.sym} 80 600 0 1 {name=l40 lab=vdd}
C {pfet.sym} 280 600 0 0 {name=M11 model=pmos_lvt nfin=32 nf=7 m=1}
C {lab_pin.sym} 260 600 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 300 630 0 1 {name=l42 lab=dummy}
C {lab_pin.sym} 300 570 0 1 {name=l43 lab=dummy}
C {lab_pin.sym} 300 600 0 1 {name=l44 lab=vdd}
C {pfet.sym} 500 600 0 0 {name=M12 model=pmos_lvt nfin=32 nf=7 m=1}
C {lab_pin.sym} 480 600 0 0 {name=l45 lab=refp_gate}
C {lab_pin.sym} 520 630 0 1 {name=l46 lab=dummy}
C {lab_pin.sym} 520 570 0 1 {name=l47 lab=dummy}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=vdd}
C {pfet.sym} 720 600 0 0 {name=M13 model=pmos_lvt nfin=32 nf=7 m=1}
C {lab_pin.sym} 700 600 0 0 {name=l49 lab=refn_gate}
C {lab_pin.sym} 740 630 0 1 {name=l50 lab=dummy}
C {lab_pin.sym} 740 570 0 1 {name=l51 lab=dummy}
C {lab_pin.sym} 740 600 0 1 {name=l52 lab=vdd}
T {latch} 0 770 0 0 0.4 0.4 {}
T {slvt to regenerate at 0.665 V. PMOS 32 fins, about half its offset reaches the input} 0 800 0 0 0.25 0.25 {}
C {pfet.sym} 60 900 0 0 {name=M14 model=pmos_slvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 40 900 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 80 930 0 1 {name=l54 lab=sp}
C {lab_pin.sym} 80 870 0 1 {name=l55 lab=xp}
C {lab_pin.sym} 80 900 0 1 {name=l56 lab=vdd}
C {pfet.sym} 280 900 0 0 {name=M15 model=pmos_slvt nfin=32 nf=1 m=1}
C {lab_pin.sym} 260 900 0 0 {name=l57 lab=sp}
C {lab_pin.sym} 300 930 0 1 {name=l58 lab=sn}
C {lab_pin.sym} 300 870 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 300 900 0 1 {name=l60 lab=vdd}
C {nfet.sym} 500 900 0 0 {name=M16 model=nmos_slvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 480 900 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 520 870 0 1 {name=l62 lab=sp}
C {lab_pin.sym} 520 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l64 lab=vss}
C {nfet.sym} 720 900 0 0 {name=M17 model=nmos_slvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 700 900 0 0 {name=l65 lab=sp}
C {lab_pin.sym} 740 870 0 1 {name=l66 lab=sn}
C {lab_pin.sym} 740 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l68 lab=vss}
T {reset} 0 1070 0 0 0.4 0.4 {}
T {8 fins, about a tenth of their offset reaches the input} 0 1100 0 0 0.25 0.25 {}
C {nfet.sym} 60 1200 0 0 {name=M18 model=nmos_lvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 40 1200 0 0 {name=l69 lab=clkb}
C {lab_pin.sym} 80 1170 0 1 {name=l70 lab=sp}
C {lab_pin.sym} 80 1230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 80 1200 0 1 {name=l72 lab=vss}
C {nfet.sym} 280 1200 0 0 {name=M19 model=nmos_lvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 260 1200 0 0 {name=l73 lab=clkb}
C {lab_pin.sym} 300 1170 0 1 {name=l74 lab=sn}
C {lab_pin.sym} 300 1230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 300 1200 0 1 {name=l76 lab=vss}
C {nfet.sym} 500 1200 0 0 {name=M20 model=nmos_lvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 480 1200 0 0 {name=l77 lab=clkb}
C {lab_pin.sym} 520 1170 0 1 {name=l78 lab=xp}
C {lab_pin.sym} 520 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l80 lab=vss}
C {nfet.sym} 720 1200 0 0 {name=M21 model=nmos_lvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 700 1200 0 0 {name=l81 lab=clkb}
C {lab_pin.sym} 740 1170 0 1 {name=l82 lab=xn}
C {lab_pin.sym} 740 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l84 lab=vss}
T {NOR latch} 0 1370 0 0 0.4 0.4 {}
T {holds while sp and sn sit low in reset. small slvt gates load sp and sn lightly} 0 1400 0 0 0.25 0.25 {}
C {pfet.sym} 60 1500 0 0 {name=M22 model=pmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 40 1500 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 80 1530 0 1 {name=l86 lab=np1}
C {lab_pin.sym} 80 1470 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 80 1500 0 1 {name=l88 lab=vdd}
C {pfet.sym} 280 1500 0 0 {name=M23 model=pmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 260 1500 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 300 1530 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 300 1470 0 1 {name=l91 lab=np1}
C {lab_pin.sym} 300 1500 0 1 {name=l92 lab=vdd}
C {nfet.sym} 500 1500 0 0 {name=M24 model=nmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 480 1500 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 520 1470 0 1 {name=l94 lab=outp}
C {lab_pin.sym} 520 1530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 520 1500 0 1 {name=l96 lab=vss}
C {nfet.sym} 720 1500 0 0 {name=M25 model=nmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 700 1500 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 740 1470 0 1 {name=l98 lab=outp}
C {lab_pin.sym} 740 1530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 740 1500 0 1 {name=l100 lab=vss}
C {pfet.sym} 940 1500 0 0 {name=M26 model=pmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 920 1500 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 960 1530 0 1 {name=l102 lab=nn1}
C {lab_pin.sym} 960 1470 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 960 1500 0 1 {name=l104 lab=vdd}
C {pfet.sym} 1160 1500 0 0 {name=M27 model=pmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 1140 1500 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 1180 1530 0 1 {name=l106 lab=outn}
C {lab_pin.sym} 1180 1470 0 1 {name=l107 lab=nn1}
C {lab_pin.sym} 1180 1500 0 1 {name=l108 lab=vdd}
C {nfet.sym} 1380 1500 0 0 {name=M28 model=nmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1360 1500 0 0 {name=l109 lab=sp}
C {lab_pin.sym} 1400 1470 0 1 {name=l110 lab=outn}
C {lab_pin.sym} 1400 1530 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1400 1500 0 1 {name=l112 lab=vss}
C {nfet.sym} 1600 1500 0 0 {name=M29 model=nmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1580 1500 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 1620 1470 0 1 {name=l114 lab=outn}
C {lab_pin.sym} 1620 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l116 lab=vss}
T {wire loads} 0 1670 0 0 0.4 0.4 {}
C {capa.sym} 60 1800 0 0 {name=C1 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 60 1770 0 0 {name=l117 lab=inp}
C {lab_pin.sym} 60 1830 0 0 {name=l118 lab=vss}
C {capa.sym} 180 1800 0 0 {name=C2 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 180 1770 0 0 {name=l119 lab=inn}
C {lab_pin.sym} 180 1830 0 0 {name=l120 lab=vss}
C {capa.sym} 300 1800 0 0 {name=C3 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l121 lab=clk}
C {lab_pin.sym} 300 1830 0 0 {name=l122 lab=vss}
C {capa.sym} 420 1800 0 0 {name=C4 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 420 1770 0 0 {name=l123 lab=clkb}
C {lab_pin.sym} 420 1830 0 0 {name=l124 lab=vss}
C {capa.sym} 540 1800 0 0 {name=C5 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 540 1770 0 0 {name=l125 lab=dummy}
C {lab_pin.sym} 540 1830 0 0 {name=l126 lab=vss}
C {capa.sym} 660 1800 0 0 {name=C6 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 660 1770 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 660 1830 0 0 {name=l128 lab=vss}
C {capa.sym} 780 1800 0 0 {name=C7 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l129 lab=xp}
C {lab_pin.sym} 780 1830 0 0 {name=l130 lab=vss}
C {capa.sym} 900 1800 0 0 {name=C8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 1770 0 0 {name=l131 lab=xn}
C {lab_pin.sym} 900 1830 0 0 {name=l132 lab=vss}
C {capa.sym} 1020 1800 0 0 {name=C9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l133 lab=sp}
C {lab_pin.sym} 1020 1830 0 0 {name=l134 lab=vss}
C {capa.sym} 1140 1800 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1140 1770 0 0 {name=l135 lab=sn}
C {lab_pin.sym} 1140 1830 0 0 {name=l136 lab=vss}
C {capa.sym} 1260 1800 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1260 1770 0 0 {name=l137 lab=np1}
C {lab_pin.sym} 1260 1830 0 0 {name=l138 lab=vss}
C {capa.sym} 1380 1800 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1380 1770 0 0 {name=l139 lab=nn1}
C {lab_pin.sym} 1380 1830 0 0 {name=l140 lab=vss}
C {capa.sym} 1500 1800 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l141 lab=outp}
C {lab_pin.sym} 1500 1830 0 0 {name=l142 lab=vss}
C {capa.sym} 1620 1800 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1620 1770 0 0 {name=l143 lab=outn}
C {lab_pin.sym} 1620 1830 0 0 {name=l144 lab=vss}
C {capa.sym} 1740 1800 0 0 {name=C15 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1740 1770 0 0 {name=l145 lab=refp}
C {lab_pin.sym} 1740 1830 0 0 {name=l146 lab=vss}
C {capa.sym} 1860 1800 0 0 {name=C16 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1860 1770 0 0 {name=l147 lab=refn}
C {lab_pin.sym} 1860 1830 0 0 {name=l148 lab=vss}
T {reference isolation} 1200 170 0 0 0.4 0.4 {}
T {10 kohm with the 18 fF reference gate holds each reference input for the 40 ps decision, as the T/H holds the signal input, so the strobe kicks both pairs alike. With the tap's 500 fF alone the signal pair alone dipped 70 mV and the sub-ADC gain was 2.1} 1200 200 0 0 0.25 0.25 {}
C {res.sym} 1300 320 0 0 {name=R1 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 1300 290 0 0 {name=l201 lab=refp}
C {lab_pin.sym} 1300 350 0 0 {name=l202 lab=refp_gate}
C {res.sym} 1420 320 0 0 {name=R2 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 1420 290 0 0 {name=l203 lab=refn}
C {lab_pin.sym} 1420 350 0 0 {name=l204 lab=refn_gate}
C {capa.sym} 1980 1800 0 0 {name=C17 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 1980 1770 0 0 {name=l205 lab=refp_gate}
C {lab_pin.sym} 1980 1830 0 0 {name=l206 lab=vss}
C {capa.sym} 2100 1800 0 0 {name=C18 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 2100 1770 0 0 {name=l207 lab=refn_gate}
C {lab_pin.sym} 2100 1830 0 0 {name=l208 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
