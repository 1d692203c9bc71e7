v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=inp dir=in}
L 4 -120 -140 -100 -140 {}
T {inp} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inn dir=in}
L 4 -120 -100 -100 -100 {}
T {inn} -95 -106 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=out dir=out}
L 4 100 -60 120 -60 {}
T {out} 60 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en dir=in}
L 4 -120 -20 -100 -20 {}
T {en} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ibn dir=inout}
L 4 -120 20 -100 20 {}
T {ibn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vdd dir=inout}
L 4 -120 60 -100 60 {}
T {vdd} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vss dir=inout}
L 4 -120 100 -100 100 {}
T {vss} -95 94 0 0 0.2 0.2 {}
T {@symname} -40 -185 0 0 0.3 0.3 {}
T {@name} 105 -175 0 0 0.2 0.2 {}
