v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -230 100 -230 {}
L 4 100 -230 100 230 {}
L 4 100 230 -100 230 {}
L 4 -100 230 -100 -230 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=inp dir=in}
L 4 -120 -210 -100 -210 {}
T {inp} -95 -216 0 0 0.2 0.2 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=inn dir=in}
L 4 -120 -170 -100 -170 {}
T {inn} -95 -176 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=outp dir=out}
L 4 -120 -130 -100 -130 {}
T {outp} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=outn dir=out}
L 4 -120 -90 -100 -90 {}
T {outn} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=qs dir=in}
L 4 -120 -50 -100 -50 {}
T {qs} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=qx dir=in}
L 4 -120 -10 -100 -10 {}
T {qx} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=mag dir=in}
L 4 -120 30 -100 30 {}
T {mag} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=magb dir=in}
L 4 -120 70 -100 70 {}
T {magb} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=ibn dir=inout}
L 4 -120 110 -100 110 {}
T {ibn} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vdd dir=inout}
L 4 -120 150 -100 150 {}
T {vdd} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=vss dir=inout}
L 4 -120 190 -100 190 {}
T {vss} -95 184 0 0 0.2 0.2 {}
T {@symname} -40 -255 0 0 0.3 0.3 {}
T {@name} 105 -245 0 0 0.2 0.2 {}
