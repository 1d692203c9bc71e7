v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -390 100 -390 {}
L 4 100 -390 100 390 {}
L 4 100 390 -100 390 {}
L 4 -100 390 -100 -390 {}
B 5 -122.5 -372.5 -117.5 -367.5 {name=sign dir=in}
L 4 -120 -370 -100 -370 {}
T {sign} -95 -376 0 0 0.2 0.2 {}
B 5 -122.5 -332.5 -117.5 -327.5 {name=mag5 dir=in}
L 4 -120 -330 -100 -330 {}
T {mag5} -95 -336 0 0 0.2 0.2 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=mag4 dir=in}
L 4 -120 -290 -100 -290 {}
T {mag4} -95 -296 0 0 0.2 0.2 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=mag3 dir=in}
L 4 -120 -250 -100 -250 {}
T {mag3} -95 -256 0 0 0.2 0.2 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=mag2 dir=in}
L 4 -120 -210 -100 -210 {}
T {mag2} -95 -216 0 0 0.2 0.2 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=mag1 dir=in}
L 4 -120 -170 -100 -170 {}
T {mag1} -95 -176 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=mag0 dir=in}
L 4 -120 -130 -100 -130 {}
T {mag0} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=en dir=in}
L 4 -120 -90 -100 -90 {}
T {en} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ibn dir=inout}
L 4 -120 -50 -100 -50 {}
T {ibn} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=qs dir=out}
L 4 -120 -10 -100 -10 {}
T {qs} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=qx dir=out}
L 4 -120 30 -100 30 {}
T {qx} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=magb5 dir=out}
L 4 -120 70 -100 70 {}
T {magb5} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=magb4 dir=out}
L 4 -120 110 -100 110 {}
T {magb4} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=magb3 dir=out}
L 4 -120 150 -100 150 {}
T {magb3} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=magb2 dir=out}
L 4 -120 190 -100 190 {}
T {magb2} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=magb1 dir=out}
L 4 -120 230 -100 230 {}
T {magb1} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 267.5 -117.5 272.5 {name=magb0 dir=out}
L 4 -120 270 -100 270 {}
T {magb0} -95 264 0 0 0.2 0.2 {}
B 5 -122.5 307.5 -117.5 312.5 {name=vdd dir=inout}
L 4 -120 310 -100 310 {}
T {vdd} -95 304 0 0 0.2 0.2 {}
B 5 -122.5 347.5 -117.5 352.5 {name=vss dir=inout}
L 4 -120 350 -100 350 {}
T {vss} -95 344 0 0 0.2 0.2 {}
T {@symname} -40 -415 0 0 0.3 0.3 {}
T {@name} 105 -405 0 0 0.2 0.2 {}
