v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
L 4 -120 -40 -100 -40 {}
T {en} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vdd_dec dir=inout}
L 4 -120 -20 -100 -20 {}
T {vdd_dec} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pgood dir=out}
L 4 -120 0 -100 0 {}
T {pgood} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120 20 -100 20 {}
T {vdd} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
L 4 -120 40 -100 40 {}
T {vss} -95 34 0 0 0.15 0.15 {}
T {@symname} -40 -85 0 0 0.3 0.3 {}
T {@name} 105 -75 0 0 0.2 0.2 {}
