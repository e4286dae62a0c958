v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 100 -120 120 -120 {}
B 5 117.5 -122.5 122.5 -117.5 {name=refp[1:15] dir=out}
T {refp[1:15]} 95 -125 0 1 0.2 0.2 {}
L 4 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=refn[1:15] dir=out}
T {refn[1:15]} 95 -105 0 1 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vcm dir=in}
T {vcm} -95 -125 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=gain_unit_n[1:15] dir=in}
T {gain_unit_n[1:15]} -95 -105 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=gain_bit_n[0:2] dir=in}
T {gain_bit_n[0:2]} -95 -85 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=offset_unit[1:7] dir=in}
T {offset_unit[1:7]} -95 -65 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=offset_unit_n[1:7] dir=in}
T {offset_unit_n[1:7]} -95 -45 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=offset_bit[0:2] dir=in}
T {offset_bit[0:2]} -95 -25 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=offset_bit_n[0:2] dir=in}
T {offset_bit_n[0:2]} -95 -5 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in}
T {ibias} -95 15 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd dir=inout}
T {vdd} -95 35 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
T {vss} -95 55 0 0 0.2 0.2 {}
T {@symname} 0 -155 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
