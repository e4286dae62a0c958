v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ck dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ckb dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=ckr dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=vdd dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
T {inp} -75 -65 0 0 0.2 0.2 {}
T {inn} -75 -45 0 0 0.2 0.2 {}
T {ck} -75 -25 0 0 0.2 0.2 {}
T {ckb} -75 -5 0 0 0.2 0.2 {}
T {outp} 75 -65 0 1 0.2 0.2 {}
T {outn} 75 -45 0 1 0.2 0.2 {}
T {ckr} -75 5 0 0 0.2 0.2 {}
T {vdd} -75 25 0 0 0.2 0.2 {}
T {vss} -75 45 0 0 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
