v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rfac\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=ct}
C {res.sym} 100 0 0 0 {name=R2 value="\{50*rfac\}" m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=ct}
T {R1, R2: 100 ohm differential} -20 60 0 0 0.25 0.25 {}
C {res.sym} 300 -60 0 0 {name=R3 value="\{25k*rfac\}" m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -30 0 0 {name=l10 lab=ct}
C {res.sym} 300 60 0 0 {name=R4 value="\{45k*rfac\}" m=1}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=ct}
C {lab_pin.sym} 300 90 0 0 {name=l12 lab=vss}
C {capa.sym} 400 60 0 0 {name=C1 value="\{2p*cfac\}" m=1}
C {lab_pin.sym} 400 30 0 0 {name=l13 lab=ct}
C {lab_pin.sym} 400 90 0 0 {name=l14 lab=vss}
T {R3, R4: ct at 0.64 vdd for 10 uA} 260 120 0 0 0.25 0.25 {}
T {C1: 2 pF puts the 16 kohm divider pole at 5 MHz, below the 500 MHz ripple} 260 140 0 0 0.25 0.25 {}
C {nfet.sym} 0 300 0 0 {name=M1 model=nmos_rvt nfin=8 nf=24 m=8}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=inp}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
C {pfet.sym} 0 150 0 0 {name=M2 model=pmos_rvt nfin=8 nf=24 m=8}
C {lab_pin.sym} 20 180 0 1 {name=l19 lab=inp}
C {lab_pin.sym} -20 150 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l22 lab=vdd}
C {nfet.sym} 300 300 0 0 {name=M3 model=nmos_rvt nfin=8 nf=24 m=8}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l26 lab=vss}
C {pfet.sym} 300 150 0 0 {name=M4 model=pmos_rvt nfin=8 nf=24 m=8}
C {lab_pin.sym} 320 180 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 280 150 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 320 120 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 150 0 1 {name=l30 lab=vdd}
T {M1..M4: 1536 fins, 11 aF a fin of gate overlap gives 35 fF a side} -20 360 0 0 0.25 0.25 {}
T {rvt for leakage, ct moves 6 mV at ff_hot} -20 380 0 0 0.25 0.25 {}
C {capa.sym} 600 300 0 0 {name=C10 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 600 270 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 600 330 0 0 {name=l32 lab=vss}
C {capa.sym} 680 300 0 0 {name=C11 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 680 270 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 680 330 0 0 {name=l34 lab=vss}
C {capa.sym} 760 300 0 0 {name=C12 value="\{0.15f*cfac\}" m=1}
C {lab_pin.sym} 760 270 0 0 {name=l35 lab=ct}
C {lab_pin.sym} 760 330 0 0 {name=l36 lab=vss}
