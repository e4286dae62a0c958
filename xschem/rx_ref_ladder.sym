v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -310 100 -310 {}
L 4 100 -310 100 310 {}
L 4 100 310 -100 310 {}
L 4 -100 310 -100 -310 {}
L 4 100 -290 120 -290 {}
B 5 117.5 -292.5 122.5 -287.5 {name=refp1 dir=out}
T {refp1} 95 -295 0 1 0.2 0.2 {}
L 4 100 -270 120 -270 {}
B 5 117.5 -272.5 122.5 -267.5 {name=refp2 dir=out}
T {refp2} 95 -275 0 1 0.2 0.2 {}
L 4 100 -250 120 -250 {}
B 5 117.5 -252.5 122.5 -247.5 {name=refp3 dir=out}
T {refp3} 95 -255 0 1 0.2 0.2 {}
L 4 100 -230 120 -230 {}
B 5 117.5 -232.5 122.5 -227.5 {name=refp4 dir=out}
T {refp4} 95 -235 0 1 0.2 0.2 {}
L 4 100 -210 120 -210 {}
B 5 117.5 -212.5 122.5 -207.5 {name=refp5 dir=out}
T {refp5} 95 -215 0 1 0.2 0.2 {}
L 4 100 -190 120 -190 {}
B 5 117.5 -192.5 122.5 -187.5 {name=refp6 dir=out}
T {refp6} 95 -195 0 1 0.2 0.2 {}
L 4 100 -170 120 -170 {}
B 5 117.5 -172.5 122.5 -167.5 {name=refp7 dir=out}
T {refp7} 95 -175 0 1 0.2 0.2 {}
L 4 100 -150 120 -150 {}
B 5 117.5 -152.5 122.5 -147.5 {name=refp8 dir=out}
T {refp8} 95 -155 0 1 0.2 0.2 {}
L 4 100 -130 120 -130 {}
B 5 117.5 -132.5 122.5 -127.5 {name=refp9 dir=out}
T {refp9} 95 -135 0 1 0.2 0.2 {}
L 4 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=refp10 dir=out}
T {refp10} 95 -115 0 1 0.2 0.2 {}
L 4 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=refp11 dir=out}
T {refp11} 95 -95 0 1 0.2 0.2 {}
L 4 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=refp12 dir=out}
T {refp12} 95 -75 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=refp13 dir=out}
T {refp13} 95 -55 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=refp14 dir=out}
T {refp14} 95 -35 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=refp15 dir=out}
T {refp15} 95 -15 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=refn1 dir=out}
T {refn1} 95 5 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=refn2 dir=out}
T {refn2} 95 25 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=refn3 dir=out}
T {refn3} 95 45 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=refn4 dir=out}
T {refn4} 95 65 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=refn5 dir=out}
T {refn5} 95 85 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=refn6 dir=out}
T {refn6} 95 105 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=refn7 dir=out}
T {refn7} 95 125 0 1 0.2 0.2 {}
L 4 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=refn8 dir=out}
T {refn8} 95 145 0 1 0.2 0.2 {}
L 4 100 170 120 170 {}
B 5 117.5 167.5 122.5 172.5 {name=refn9 dir=out}
T {refn9} 95 165 0 1 0.2 0.2 {}
L 4 100 190 120 190 {}
B 5 117.5 187.5 122.5 192.5 {name=refn10 dir=out}
T {refn10} 95 185 0 1 0.2 0.2 {}
L 4 100 210 120 210 {}
B 5 117.5 207.5 122.5 212.5 {name=refn11 dir=out}
T {refn11} 95 205 0 1 0.2 0.2 {}
L 4 100 230 120 230 {}
B 5 117.5 227.5 122.5 232.5 {name=refn12 dir=out}
T {refn12} 95 225 0 1 0.2 0.2 {}
L 4 100 250 120 250 {}
B 5 117.5 247.5 122.5 252.5 {name=refn13 dir=out}
T {refn13} 95 245 0 1 0.2 0.2 {}
L 4 100 270 120 270 {}
B 5 117.5 267.5 122.5 272.5 {name=refn14 dir=out}
T {refn14} 95 265 0 1 0.2 0.2 {}
L 4 100 290 120 290 {}
B 5 117.5 287.5 122.5 292.5 {name=refn15 dir=out}
T {refn15} 95 285 0 1 0.2 0.2 {}
L 4 -120 -290 -100 -290 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=vcm dir=in}
T {vcm} -95 -295 0 0 0.2 0.2 {}
L 4 -120 -270 -100 -270 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=ofs0 dir=in}
T {ofs0} -95 -275 0 0 0.2 0.2 {}
L 4 -120 -250 -100 -250 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=ofs1 dir=in}
T {ofs1} -95 -255 0 0 0.2 0.2 {}
L 4 -120 -230 -100 -230 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=ofs2 dir=in}
T {ofs2} -95 -235 0 0 0.2 0.2 {}
L 4 -120 -210 -100 -210 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=ofs3 dir=in}
T {ofs3} -95 -215 0 0 0.2 0.2 {}
L 4 -120 -190 -100 -190 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=ofs4 dir=in}
T {ofs4} -95 -195 0 0 0.2 0.2 {}
L 4 -120 -170 -100 -170 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=ofs5 dir=in}
T {ofs5} -95 -175 0 0 0.2 0.2 {}
L 4 -120 -150 -100 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=gain0 dir=in}
T {gain0} -95 -155 0 0 0.2 0.2 {}
L 4 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=gain1 dir=in}
T {gain1} -95 -135 0 0 0.2 0.2 {}
L 4 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=gain2 dir=in}
T {gain2} -95 -115 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=gain3 dir=in}
T {gain3} -95 -95 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=gain4 dir=in}
T {gain4} -95 -75 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=gain5 dir=in}
T {gain5} -95 -55 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=gain6 dir=in}
T {gain6} -95 -35 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ibias dir=in}
T {ibias} -95 -15 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
T {vdd} -95 5 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
T {vss} -95 25 0 0 0.2 0.2 {}
T {@symname} 0 -335 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 315 0 0 0.2 0.2 {hcenter=true}
