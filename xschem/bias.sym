v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -210 100 -210 {}
L 4 -100 210 100 210 {}
L 4 -100 -210 -100 210 {}
L 4 100 -210 100 210 {}
B 5 -102.5 -192 -97.5 -187 {name=ibias dir=in}
L 7 -120 -190 -100 -190 {}
T {ibias} -95 -196 0 0 0.2 0.2 {}
B 5 -102.5 -152 -97.5 -147 {name=en dir=in}
L 7 -120 -150 -100 -150 {}
T {en} -95 -156 0 0 0.2 0.2 {}
B 5 -102.5 -112 -97.5 -107 {name=vcm dir=out}
L 7 -120 -110 -100 -110 {}
T {vcm} -95 -116 0 0 0.2 0.2 {}
B 5 -102.5 -72 -97.5 -67 {name=ibn_i dir=out}
L 7 -120 -70 -100 -70 {}
T {ibn_i} -95 -76 0 0 0.2 0.2 {}
B 5 -102.5 -32 -97.5 -27 {name=ibn_q dir=out}
L 7 -120 -30 -100 -30 {}
T {ibn_q} -95 -36 0 0 0.2 0.2 {}
B 5 -102.5 7 -97.5 12 {name=ibn_l dir=out}
L 7 -120 10 -100 10 {}
T {ibn_l} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 47 -97.5 52 {name=ibn_d dir=out}
L 7 -120 50 -100 50 {}
T {ibn_d} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 87 -97.5 92 {name=ibn_s dir=out}
L 7 -120 90 -100 90 {}
T {ibn_s} -95 84 0 0 0.2 0.2 {}
B 5 -102.5 127 -97.5 132 {name=vdd dir=inout}
L 7 -120 130 -100 130 {}
T {vdd} -95 124 0 0 0.2 0.2 {}
B 5 -102.5 167 -97.5 172 {name=vss dir=inout}
L 7 -120 170 -100 170 {}
T {vss} -95 164 0 0 0.2 0.2 {}
T {@symname} -40 -240 0 0 0.3 0.3 {}
T {@name} -40 215 0 0 0.2 0.2 {}
