v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -150 100 -150 {}
L 4 -100 150 100 150 {}
L 4 -100 -150 -100 150 {}
L 4 100 -150 100 150 {}
B 5 -102.5 -132 -97.5 -127 {name=rfin dir=in}
L 7 -120 -130 -100 -130 {}
T {rfin} -95 -136 0 0 0.2 0.2 {}
B 5 -102.5 -92 -97.5 -87 {name=ip dir=out}
L 7 -120 -90 -100 -90 {}
T {ip} -95 -96 0 0 0.2 0.2 {}
B 5 -102.5 -52 -97.5 -47 {name=in dir=out}
L 7 -120 -50 -100 -50 {}
T {in} -95 -56 0 0 0.2 0.2 {}
B 5 -102.5 -12 -97.5 -7 {name=qp dir=out}
L 7 -120 -10 -100 -10 {}
T {qp} -95 -16 0 0 0.2 0.2 {}
B 5 -102.5 27 -97.5 32 {name=qn dir=out}
L 7 -120 30 -100 30 {}
T {qn} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 67 -97.5 72 {name=vcm dir=inout}
L 7 -120 70 -100 70 {}
T {vcm} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 107 -97.5 112 {name=vss dir=inout}
L 7 -120 110 -100 110 {}
T {vss} -95 104 0 0 0.2 0.2 {}
T {@symname} -40 -180 0 0 0.3 0.3 {}
T {@name} -40 155 0 0 0.2 0.2 {}
