v {xschem version=3.4.8RC file_version=1.3}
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
B 5 -122.5 -122.5 -117.5 -117.5 {name=outp dir=inout}
L 4 -120 -120 -100 -120 {}
T {outp} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=outn dir=inout}
L 4 -120 -80 -100 -80 {}
T {outn} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
L 4 -120 -40 -100 -40 {}
T {en} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibn dir=inout}
L 4 -120 0 -100 0 {}
T {ibn} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd dir=inout}
L 4 -120 40 -100 40 {}
T {vdd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vss dir=inout}
L 4 -120 80 -100 80 {}
T {vss} -95 74 0 0 0.2 0.2 {}
T {@symname} -40 -165 0 0 0.3 0.3 {}
T {@name} 105 -155 0 0 0.2 0.2 {}
