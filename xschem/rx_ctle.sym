v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=outp dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=outn dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=peak0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=peak1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {inp} -55 -65 0 0 0.2 0.2 {}
T {inn} -55 -45 0 0 0.2 0.2 {}
T {outp} 55 -65 0 1 0.2 0.2 {}
T {outn} 55 -45 0 1 0.2 0.2 {}
T {peak0} -55 -5 0 0 0.2 0.2 {}
T {peak1} -55 15 0 0 0.2 0.2 {}
T {ibias} -55 35 0 0 0.2 0.2 {}
T {vdd} -55 55 0 0 0.2 0.2 {}
T {vss} -55 75 0 0 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
