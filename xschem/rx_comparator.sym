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
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=refp dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=refn dir=in}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outp dir=out}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outn dir=out}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {inp} -55 -65 0 0 0.2 0.2 {}
T {inn} -55 -45 0 0 0.2 0.2 {}
T {refp} -55 -25 0 0 0.2 0.2 {}
T {refn} -55 -5 0 0 0.2 0.2 {}
T {clk} -55 15 0 0 0.2 0.2 {}
T {outp} 55 -65 0 1 0.2 0.2 {}
T {outn} 55 -45 0 1 0.2 0.2 {}
T {vdd} -55 35 0 0 0.2 0.2 {}
T {vss} -55 55 0 0 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
