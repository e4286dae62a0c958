v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ph dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=ck dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ckb dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ckc dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vdd dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=vss dir=inout}
T {ph} -75 -35 0 0 0.2 0.2 {}
T {ck} 75 -35 0 1 0.2 0.2 {}
T {ckb} 75 -15 0 1 0.2 0.2 {}
T {ckc} 75 5 0 1 0.2 0.2 {}
T {vdd} -75 -15 0 0 0.2 0.2 {}
T {vss} -75 5 0 0 0.2 0.2 {}
T {@symname} 0 -65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
