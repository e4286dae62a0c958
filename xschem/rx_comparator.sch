v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock} 0 -130 0 0 0.4 0.4 {}
T {clkb 24 fins opens the amplifier. clkd and clke, 16 fins each, start the latch two stages later (about 10 ps at ss_hot), when the amplifier gain is near 3} 0 -100 0 0 0.25 0.25 {}
C {pfet.sym} 60 0 0 0 {name=M1 model=pmos_lvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 80 30 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} 80 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 280 0 0 0 {name=M2 model=nmos_lvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 260 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 300 -30 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 500 0 0 0 {name=M3 model=pmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=clkd}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {nfet.sym} 720 0 0 0 {name=M4 model=nmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 740 -30 0 1 {name=l14 lab=clkd}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
C {pfet.sym} 940 0 0 0 {name=M5 model=pmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 920 0 0 0 {name=l17 lab=clkd}
C {lab_pin.sym} 960 30 0 1 {name=l18 lab=clke}
C {lab_pin.sym} 960 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 960 0 0 1 {name=l20 lab=vdd}
C {nfet.sym} 1160 0 0 0 {name=M6 model=nmos_lvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 1140 0 0 0 {name=l21 lab=clkd}
C {lab_pin.sym} 1180 -30 0 1 {name=l22 lab=clke}
C {lab_pin.sym} 1180 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l24 lab=vss}
T {reservoir} 0 170 0 0 0.4 0.4 {}
T {80 fF, charged to the supply in reset and floated under the amplifier in evaluation, so the NMOS and PMOS currents stay equal and the output common mode holds. The bottom switch is driven from clk itself because an amplifier started from the PMOS side alone leaves its outputs stuck at the bottom rail. 1 Mohm from each plate to its rail gives the plates a DC path, without which the strobe decks of 60 comparators failed to find an operating point. It leaks under 0.7 uA. The charge switches are slvt for the same reason} 0 200 0 0 0.25 0.25 {}
C {pfet.sym} 60 300 0 0 {name=M7 model=pmos_slvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 40 300 0 0 {name=l25 lab=clkd}
C {lab_pin.sym} 80 330 0 1 {name=l26 lab=rt}
C {lab_pin.sym} 80 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 80 300 0 1 {name=l28 lab=vdd}
C {nfet.sym} 280 300 0 0 {name=M8 model=nmos_slvt nfin=16 nf=1 m=1}
C {lab_pin.sym} 260 300 0 0 {name=l29 lab=clkb}
C {lab_pin.sym} 300 270 0 1 {name=l30 lab=rb}
C {lab_pin.sym} 300 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 300 300 0 1 {name=l32 lab=vss}
C {capa.sym} 500 300 0 0 {name=C1 value="\{80f*cfac\}" m=1}
C {lab_pin.sym} 500 270 0 0 {name=l33 lab=rt}
C {lab_pin.sym} 500 330 0 0 {name=l34 lab=rb}
C {res.sym} 620 300 0 0 {name=R1 value="\{1000k*rfac\}" m=1}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=rt}
C {lab_pin.sym} 620 330 0 0 {name=l36 lab=vdd}
C {res.sym} 740 300 0 0 {name=R2 value="\{1000k*rfac\}" m=1}
C {lab_pin.sym} 740 270 0 0 {name=l37 lab=rb}
C {lab_pin.sym} 740 330 0 0 {name=l38 lab=vss}
C {pfet.sym} 860 300 0 0 {name=M9 model=pmos_lvt nfin=192 nf=1 m=1}
C {lab_pin.sym} 840 300 0 0 {name=l39 lab=clkb}
C {lab_pin.sym} 880 330 0 1 {name=l40 lab=top}
C {lab_pin.sym} 880 270 0 1 {name=l41 lab=rt}
C {lab_pin.sym} 880 300 0 1 {name=l42 lab=vdd}
C {nfet.sym} 1080 300 0 0 {name=M10 model=nmos_lvt nfin=96 nf=1 m=1}
C {lab_pin.sym} 1060 300 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 1100 270 0 1 {name=l44 lab=bot}
C {lab_pin.sym} 1100 330 0 1 {name=l45 lab=rb}
C {lab_pin.sym} 1100 300 0 1 {name=l46 lab=vss}
T {inverter amplifier} 0 470 0 0 0.4 0.4 {}
T {PMOS 256 fins and NMOS 384 fins on each input, sized by their shares of the threshold (0.4 and 0.6). Their channels form at the strobe and draw charge from the held input in proportion to the held difference, about 8 % of it at tt and 20 % at ff_cold (design note "rx_comparator: strobe kick over the corners")} 0 500 0 0 0.25 0.25 {}
C {pfet.sym} 60 600 0 0 {name=M11 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 40 600 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 80 630 0 1 {name=l48 lab=xp}
C {lab_pin.sym} 80 570 0 1 {name=l49 lab=top}
C {lab_pin.sym} 80 600 0 1 {name=l50 lab=vdd}
C {pfet.sym} 280 600 0 0 {name=M12 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 260 600 0 0 {name=l51 lab=inp}
C {lab_pin.sym} 300 630 0 1 {name=l52 lab=xn}
C {lab_pin.sym} 300 570 0 1 {name=l53 lab=top}
C {lab_pin.sym} 300 600 0 1 {name=l54 lab=vdd}
C {pfet.sym} 500 600 0 0 {name=M13 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 480 600 0 0 {name=l55 lab=refp_gate}
C {lab_pin.sym} 520 630 0 1 {name=l56 lab=xp}
C {lab_pin.sym} 520 570 0 1 {name=l57 lab=top}
C {lab_pin.sym} 520 600 0 1 {name=l58 lab=vdd}
C {pfet.sym} 720 600 0 0 {name=M14 model=pmos_lvt nfin=32 nf=8 m=1}
C {lab_pin.sym} 700 600 0 0 {name=l59 lab=refn_gate}
C {lab_pin.sym} 740 630 0 1 {name=l60 lab=xn}
C {lab_pin.sym} 740 570 0 1 {name=l61 lab=top}
C {lab_pin.sym} 740 600 0 1 {name=l62 lab=vdd}
C {nfet.sym} 940 600 0 0 {name=M15 model=nmos_lvt nfin=32 nf=12 m=1}
C {lab_pin.sym} 920 600 0 0 {name=l63 lab=inn}
C {lab_pin.sym} 960 570 0 1 {name=l64 lab=xp}
C {lab_pin.sym} 960 630 0 1 {name=l65 lab=bot}
C {lab_pin.sym} 960 600 0 1 {name=l66 lab=vss}
C {nfet.sym} 1160 600 0 0 {name=M16 model=nmos_lvt nfin=32 nf=12 m=1}
C {lab_pin.sym} 1140 600 0 0 {name=l67 lab=inp}
C {lab_pin.sym} 1180 570 0 1 {name=l68 lab=xn}
C {lab_pin.sym} 1180 630 0 1 {name=l69 lab=bot}
C {lab_pin.sym} 1180 600 0 1 {name=l70 lab=vss}
C {nfet.sym} 1380 600 0 0 {name=M17 model=nmos_lvt nfin=32 nf=12 m=1}
C {lab_pin.sym} 1360 600 0 0 {name=l71 lab=refp_gate}
C {lab_pin.sym} 1400 570 0 1 {name=l72 lab=xp}
C {lab_pin.sym} 1400 630 0 1 {name=l73 lab=bot}
C {lab_pin.sym} 1400 600 0 1 {name=l74 lab=vss}
C {nfet.sym} 1600 600 0 0 {name=M18 model=nmos_lvt nfin=32 nf=12 m=1}
C {lab_pin.sym} 1580 600 0 0 {name=l75 lab=refn_gate}
C {lab_pin.sym} 1620 570 0 1 {name=l76 lab=xn}
C {lab_pin.sym} 1620 630 0 1 {name=l77 lab=bot}
C {lab_pin.sym} 1620 600 0 1 {name=l78 lab=vss}
T {neutralisation} 0 770 0 0 0.4 0.4 {}
T {8 fF from each input to the opposite output cancels the gate-drain capacitance of its inverter, so the amplified difference does not feed back onto the floating hold node} 0 800 0 0 0.25 0.25 {}
C {capa.sym} 60 900 0 0 {name=C2 value="\{8f*cfac\}" m=1}
C {lab_pin.sym} 60 870 0 0 {name=l79 lab=xn}
C {lab_pin.sym} 60 930 0 0 {name=l80 lab=inn}
C {capa.sym} 180 900 0 0 {name=C3 value="\{8f*cfac\}" m=1}
C {lab_pin.sym} 180 870 0 0 {name=l81 lab=xp}
C {lab_pin.sym} 180 930 0 0 {name=l82 lab=inp}
C {capa.sym} 300 900 0 0 {name=C4 value="\{8f*cfac\}" m=1}
C {lab_pin.sym} 300 870 0 0 {name=l83 lab=xn}
C {lab_pin.sym} 300 930 0 0 {name=l84 lab=refp_gate}
C {capa.sym} 420 900 0 0 {name=C5 value="\{8f*cfac\}" m=1}
C {lab_pin.sym} 420 870 0 0 {name=l85 lab=xp}
C {lab_pin.sym} 420 930 0 0 {name=l86 lab=refn_gate}
T {reset and common mode} 0 1070 0 0 0.4 0.4 {}
T {In reset the outputs, both amplifier rails and the latch tail sit on cmref, so no input device conducts and every node has a defined level. cmref is a 2-fin lvt diode pair drawing 7 to 16 uA at 0.33 to 0.35 V. 1 Mohm from each of these nodes to cmref keeps it defined whatever the clock nets do during the operating-point search. Without them, or with a weaker pair, the strobe decks of 60 comparators found no operating point in about one run in ten} 0 1100 0 0 0.25 0.25 {}
C {nfet.sym} 60 1200 0 0 {name=M19 model=nmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 40 1200 0 0 {name=l87 lab=clkb}
C {lab_pin.sym} 80 1170 0 1 {name=l88 lab=xp}
C {lab_pin.sym} 80 1230 0 1 {name=l89 lab=top}
C {lab_pin.sym} 80 1200 0 1 {name=l90 lab=vss}
C {nfet.sym} 280 1200 0 0 {name=M20 model=nmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 260 1200 0 0 {name=l91 lab=clkb}
C {lab_pin.sym} 300 1170 0 1 {name=l92 lab=xn}
C {lab_pin.sym} 300 1230 0 1 {name=l93 lab=top}
C {lab_pin.sym} 300 1200 0 1 {name=l94 lab=vss}
C {nfet.sym} 500 1200 0 0 {name=M21 model=nmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 480 1200 0 0 {name=l95 lab=clkb}
C {lab_pin.sym} 520 1170 0 1 {name=l96 lab=bot}
C {lab_pin.sym} 520 1230 0 1 {name=l97 lab=top}
C {lab_pin.sym} 520 1200 0 1 {name=l98 lab=vss}
C {nfet.sym} 720 1200 0 0 {name=M22 model=nmos_slvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 700 1200 0 0 {name=l99 lab=clkb}
C {lab_pin.sym} 740 1170 0 1 {name=l100 lab=tail}
C {lab_pin.sym} 740 1230 0 1 {name=l101 lab=top}
C {lab_pin.sym} 740 1200 0 1 {name=l102 lab=vss}
C {nfet.sym} 940 1200 0 0 {name=M23 model=nmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 920 1200 0 0 {name=l103 lab=clkb}
C {lab_pin.sym} 960 1170 0 1 {name=l104 lab=top}
C {lab_pin.sym} 960 1230 0 1 {name=l105 lab=cmref}
C {lab_pin.sym} 960 1200 0 1 {name=l106 lab=vss}
C {res.sym} 1160 1200 0 0 {name=R3 value="\{1000k*rfac\}" m=1}
C {lab_pin.sym} 1160 1170 0 0 {name=l107 lab=top}
C {lab_pin.sym} 1160 1230 0 0 {name=l108 lab=cmref}
C {res.sym} 1280 1200 0 0 {name=R4 value="\{1000k*rfac\}" m=1}
C {lab_pin.sym} 1280 1170 0 0 {name=l109 lab=bot}
C {lab_pin.sym} 1280 1230 0 0 {name=l110 lab=cmref}
C {res.sym} 1400 1200 0 0 {name=R5 value="\{1000k*rfac\}" m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l111 lab=xp}
C {lab_pin.sym} 1400 1230 0 0 {name=l112 lab=cmref}
C {res.sym} 1520 1200 0 0 {name=R6 value="\{1000k*rfac\}" m=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l113 lab=xn}
C {lab_pin.sym} 1520 1230 0 0 {name=l114 lab=cmref}
C {res.sym} 1640 1200 0 0 {name=R7 value="\{1000k*rfac\}" m=1}
C {lab_pin.sym} 1640 1170 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 1640 1230 0 0 {name=l116 lab=cmref}
C {pfet.sym} 1760 1200 0 0 {name=M24 model=pmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 1740 1200 0 0 {name=l117 lab=cmref}
C {lab_pin.sym} 1780 1230 0 1 {name=l118 lab=cmref}
C {lab_pin.sym} 1780 1170 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1780 1200 0 1 {name=l120 lab=vdd}
C {nfet.sym} 1980 1200 0 0 {name=M25 model=nmos_lvt nfin=2 nf=1 m=1}
C {lab_pin.sym} 1960 1200 0 0 {name=l121 lab=cmref}
C {lab_pin.sym} 2000 1170 0 1 {name=l122 lab=cmref}
C {lab_pin.sym} 2000 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2000 1200 0 1 {name=l124 lab=vss}
T {output equaliser} 0 1370 0 0 0.4 0.4 {}
T {slvt 8 fins short the amplifier outputs once sp or sn has risen, which takes the decided swing off the hold node} 0 1400 0 0 0.25 0.25 {}
C {nfet.sym} 60 1500 0 0 {name=M26 model=nmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 40 1500 0 0 {name=l125 lab=sp}
C {lab_pin.sym} 80 1470 0 1 {name=l126 lab=xp}
C {lab_pin.sym} 80 1530 0 1 {name=l127 lab=xn}
C {lab_pin.sym} 80 1500 0 1 {name=l128 lab=vss}
C {nfet.sym} 280 1500 0 0 {name=M27 model=nmos_slvt nfin=8 nf=1 m=1}
C {lab_pin.sym} 260 1500 0 0 {name=l129 lab=sn}
C {lab_pin.sym} 300 1470 0 1 {name=l130 lab=xp}
C {lab_pin.sym} 300 1530 0 1 {name=l131 lab=xn}
C {lab_pin.sym} 300 1500 0 1 {name=l132 lab=vss}
T {latch} 0 1670 0 0 0.4 0.4 {}
T {StrongARM on the amplifier outputs. Tail 96 fins and inputs 128 fins keep its offset, divided by the amplifier gain, near 1.3 mV} 0 1700 0 0 0.25 0.25 {}
C {pfet.sym} 60 1800 0 0 {name=M28 model=pmos_lvt nfin=96 nf=1 m=1}
C {lab_pin.sym} 40 1800 0 0 {name=l133 lab=clke}
C {lab_pin.sym} 80 1830 0 1 {name=l134 lab=tail}
C {lab_pin.sym} 80 1770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 80 1800 0 1 {name=l136 lab=vdd}
C {pfet.sym} 280 1800 0 0 {name=M29 model=pmos_lvt nfin=128 nf=1 m=1}
C {lab_pin.sym} 260 1800 0 0 {name=l137 lab=xn}
C {lab_pin.sym} 300 1830 0 1 {name=l138 lab=ap}
C {lab_pin.sym} 300 1770 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 300 1800 0 1 {name=l140 lab=vdd}
C {pfet.sym} 500 1800 0 0 {name=M30 model=pmos_lvt nfin=128 nf=1 m=1}
C {lab_pin.sym} 480 1800 0 0 {name=l141 lab=xp}
C {lab_pin.sym} 520 1830 0 1 {name=l142 lab=an}
C {lab_pin.sym} 520 1770 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 520 1800 0 1 {name=l144 lab=vdd}
C {pfet.sym} 720 1800 0 0 {name=M31 model=pmos_slvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 700 1800 0 0 {name=l145 lab=sn}
C {lab_pin.sym} 740 1830 0 1 {name=l146 lab=sp}
C {lab_pin.sym} 740 1770 0 1 {name=l147 lab=ap}
C {lab_pin.sym} 740 1800 0 1 {name=l148 lab=vdd}
C {pfet.sym} 940 1800 0 0 {name=M32 model=pmos_slvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 920 1800 0 0 {name=l149 lab=sp}
C {lab_pin.sym} 960 1830 0 1 {name=l150 lab=sn}
C {lab_pin.sym} 960 1770 0 1 {name=l151 lab=an}
C {lab_pin.sym} 960 1800 0 1 {name=l152 lab=vdd}
C {nfet.sym} 1160 1800 0 0 {name=M33 model=nmos_slvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 1140 1800 0 0 {name=l153 lab=sn}
C {lab_pin.sym} 1180 1770 0 1 {name=l154 lab=sp}
C {lab_pin.sym} 1180 1830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1180 1800 0 1 {name=l156 lab=vss}
C {nfet.sym} 1380 1800 0 0 {name=M34 model=nmos_slvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 1360 1800 0 0 {name=l157 lab=sp}
C {lab_pin.sym} 1400 1770 0 1 {name=l158 lab=sn}
C {lab_pin.sym} 1400 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1400 1800 0 1 {name=l160 lab=vss}
C {nfet.sym} 1600 1800 0 0 {name=M35 model=nmos_lvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1580 1800 0 0 {name=l161 lab=clkb}
C {lab_pin.sym} 1620 1770 0 1 {name=l162 lab=sp}
C {lab_pin.sym} 1620 1830 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l164 lab=vss}
C {nfet.sym} 1820 1800 0 0 {name=M36 model=nmos_lvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 1800 1800 0 0 {name=l165 lab=clkb}
C {lab_pin.sym} 1840 1770 0 1 {name=l166 lab=sn}
C {lab_pin.sym} 1840 1830 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1840 1800 0 1 {name=l168 lab=vss}
C {nfet.sym} 2040 1800 0 0 {name=M37 model=nmos_lvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 2020 1800 0 0 {name=l169 lab=clkb}
C {lab_pin.sym} 2060 1770 0 1 {name=l170 lab=ap}
C {lab_pin.sym} 2060 1830 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2060 1800 0 1 {name=l172 lab=vss}
C {nfet.sym} 2260 1800 0 0 {name=M38 model=nmos_lvt nfin=4 nf=1 m=1}
C {lab_pin.sym} 2240 1800 0 0 {name=l173 lab=clkb}
C {lab_pin.sym} 2280 1770 0 1 {name=l174 lab=an}
C {lab_pin.sym} 2280 1830 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2280 1800 0 1 {name=l176 lab=vss}
T {NOR latch} 0 1970 0 0 0.4 0.4 {}
T {holds while sp and sn sit low in reset. 24 and 12 fins for the 50 ps hold at ss_hot} 0 2000 0 0 0.25 0.25 {}
C {pfet.sym} 60 2100 0 0 {name=M39 model=pmos_slvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 40 2100 0 0 {name=l177 lab=sn}
C {lab_pin.sym} 80 2130 0 1 {name=l178 lab=np1}
C {lab_pin.sym} 80 2070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 80 2100 0 1 {name=l180 lab=vdd}
C {pfet.sym} 280 2100 0 0 {name=M40 model=pmos_slvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 260 2100 0 0 {name=l181 lab=outn}
C {lab_pin.sym} 300 2130 0 1 {name=l182 lab=outp}
C {lab_pin.sym} 300 2070 0 1 {name=l183 lab=np1}
C {lab_pin.sym} 300 2100 0 1 {name=l184 lab=vdd}
C {nfet.sym} 500 2100 0 0 {name=M41 model=nmos_slvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 480 2100 0 0 {name=l185 lab=sn}
C {lab_pin.sym} 520 2070 0 1 {name=l186 lab=outp}
C {lab_pin.sym} 520 2130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 520 2100 0 1 {name=l188 lab=vss}
C {nfet.sym} 720 2100 0 0 {name=M42 model=nmos_slvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 700 2100 0 0 {name=l189 lab=outn}
C {lab_pin.sym} 740 2070 0 1 {name=l190 lab=outp}
C {lab_pin.sym} 740 2130 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 740 2100 0 1 {name=l192 lab=vss}
C {pfet.sym} 940 2100 0 0 {name=M43 model=pmos_slvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 920 2100 0 0 {name=l193 lab=sp}
C {lab_pin.sym} 960 2130 0 1 {name=l194 lab=nn1}
C {lab_pin.sym} 960 2070 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 960 2100 0 1 {name=l196 lab=vdd}
C {pfet.sym} 1160 2100 0 0 {name=M44 model=pmos_slvt nfin=24 nf=1 m=1}
C {lab_pin.sym} 1140 2100 0 0 {name=l197 lab=outp}
C {lab_pin.sym} 1180 2130 0 1 {name=l198 lab=outn}
C {lab_pin.sym} 1180 2070 0 1 {name=l199 lab=nn1}
C {lab_pin.sym} 1180 2100 0 1 {name=l200 lab=vdd}
C {nfet.sym} 1380 2100 0 0 {name=M45 model=nmos_slvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 1360 2100 0 0 {name=l201 lab=sp}
C {lab_pin.sym} 1400 2070 0 1 {name=l202 lab=outn}
C {lab_pin.sym} 1400 2130 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1400 2100 0 1 {name=l204 lab=vss}
C {nfet.sym} 1600 2100 0 0 {name=M46 model=nmos_slvt nfin=12 nf=1 m=1}
C {lab_pin.sym} 1580 2100 0 0 {name=l205 lab=outp}
C {lab_pin.sym} 1620 2070 0 1 {name=l206 lab=outn}
C {lab_pin.sym} 1620 2130 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1620 2100 0 1 {name=l208 lab=vss}
T {reference isolation} 0 2270 0 0 0.4 0.4 {}
T {10 kohm with the reference gate holds each reference input through the decision as the T/H holds the signal input, so the strobe moves both pairs alike} 0 2300 0 0 0.25 0.25 {}
C {res.sym} 60 2400 0 0 {name=R8 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 60 2370 0 0 {name=l209 lab=refp}
C {lab_pin.sym} 60 2430 0 0 {name=l210 lab=refp_gate}
C {res.sym} 180 2400 0 0 {name=R9 value="\{10k*rfac\}" m=1}
C {lab_pin.sym} 180 2370 0 0 {name=l211 lab=refn}
C {lab_pin.sym} 180 2430 0 0 {name=l212 lab=refn_gate}
T {wire loads} 0 2570 0 0 0.4 0.4 {}
C {capa.sym} 60 2700 0 0 {name=C6 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 60 2670 0 0 {name=l213 lab=inp}
C {lab_pin.sym} 60 2730 0 0 {name=l214 lab=vss}
C {capa.sym} 180 2700 0 0 {name=C7 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 180 2670 0 0 {name=l215 lab=inn}
C {lab_pin.sym} 180 2730 0 0 {name=l216 lab=vss}
C {capa.sym} 300 2700 0 0 {name=C8 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 300 2670 0 0 {name=l217 lab=clk}
C {lab_pin.sym} 300 2730 0 0 {name=l218 lab=vss}
C {capa.sym} 420 2700 0 0 {name=C9 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 420 2670 0 0 {name=l219 lab=clkb}
C {lab_pin.sym} 420 2730 0 0 {name=l220 lab=vss}
C {capa.sym} 540 2700 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 540 2670 0 0 {name=l221 lab=clkd}
C {lab_pin.sym} 540 2730 0 0 {name=l222 lab=vss}
C {capa.sym} 660 2700 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 660 2670 0 0 {name=l223 lab=clke}
C {lab_pin.sym} 660 2730 0 0 {name=l224 lab=vss}
C {capa.sym} 780 2700 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 780 2670 0 0 {name=l225 lab=rt}
C {lab_pin.sym} 780 2730 0 0 {name=l226 lab=vss}
C {capa.sym} 900 2700 0 0 {name=C13 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 900 2670 0 0 {name=l227 lab=rb}
C {lab_pin.sym} 900 2730 0 0 {name=l228 lab=vss}
C {capa.sym} 1020 2700 0 0 {name=C14 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1020 2670 0 0 {name=l229 lab=top}
C {lab_pin.sym} 1020 2730 0 0 {name=l230 lab=vss}
C {capa.sym} 1140 2700 0 0 {name=C15 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1140 2670 0 0 {name=l231 lab=bot}
C {lab_pin.sym} 1140 2730 0 0 {name=l232 lab=vss}
C {capa.sym} 1260 2700 0 0 {name=C16 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1260 2670 0 0 {name=l233 lab=xp}
C {lab_pin.sym} 1260 2730 0 0 {name=l234 lab=vss}
C {capa.sym} 1380 2700 0 0 {name=C17 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1380 2670 0 0 {name=l235 lab=xn}
C {lab_pin.sym} 1380 2730 0 0 {name=l236 lab=vss}
C {capa.sym} 1500 2700 0 0 {name=C18 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1500 2670 0 0 {name=l237 lab=tail}
C {lab_pin.sym} 1500 2730 0 0 {name=l238 lab=vss}
C {capa.sym} 1620 2700 0 0 {name=C19 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1620 2670 0 0 {name=l239 lab=ap}
C {lab_pin.sym} 1620 2730 0 0 {name=l240 lab=vss}
C {capa.sym} 1740 2700 0 0 {name=C20 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1740 2670 0 0 {name=l241 lab=an}
C {lab_pin.sym} 1740 2730 0 0 {name=l242 lab=vss}
C {capa.sym} 1860 2700 0 0 {name=C21 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1860 2670 0 0 {name=l243 lab=sp}
C {lab_pin.sym} 1860 2730 0 0 {name=l244 lab=vss}
C {capa.sym} 1980 2700 0 0 {name=C22 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 1980 2670 0 0 {name=l245 lab=sn}
C {lab_pin.sym} 1980 2730 0 0 {name=l246 lab=vss}
C {capa.sym} 2100 2700 0 0 {name=C23 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2100 2670 0 0 {name=l247 lab=np1}
C {lab_pin.sym} 2100 2730 0 0 {name=l248 lab=vss}
C {capa.sym} 2220 2700 0 0 {name=C24 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2220 2670 0 0 {name=l249 lab=nn1}
C {lab_pin.sym} 2220 2730 0 0 {name=l250 lab=vss}
C {capa.sym} 2340 2700 0 0 {name=C25 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2340 2670 0 0 {name=l251 lab=outp}
C {lab_pin.sym} 2340 2730 0 0 {name=l252 lab=vss}
C {capa.sym} 2460 2700 0 0 {name=C26 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 2460 2670 0 0 {name=l253 lab=outn}
C {lab_pin.sym} 2460 2730 0 0 {name=l254 lab=vss}
C {capa.sym} 2580 2700 0 0 {name=C27 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 2580 2670 0 0 {name=l255 lab=refp}
C {lab_pin.sym} 2580 2730 0 0 {name=l256 lab=vss}
C {capa.sym} 2700 2700 0 0 {name=C28 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 2700 2670 0 0 {name=l257 lab=refn}
C {lab_pin.sym} 2700 2730 0 0 {name=l258 lab=vss}
C {capa.sym} 2820 2700 0 0 {name=C29 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 2820 2670 0 0 {name=l259 lab=refp_gate}
C {lab_pin.sym} 2820 2730 0 0 {name=l260 lab=vss}
C {capa.sym} 2940 2700 0 0 {name=C30 value="\{0.15f*cfac*wire\}" m=1}
C {lab_pin.sym} 2940 2670 0 0 {name=l261 lab=refn_gate}
C {lab_pin.sym} 2940 2730 0 0 {name=l262 lab=vss}
C {capa.sym} 3060 2700 0 0 {name=C31 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 3060 2670 0 0 {name=l263 lab=cmref}
C {lab_pin.sym} 3060 2730 0 0 {name=l264 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
