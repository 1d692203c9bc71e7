v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -370 100 -370 {}
L 4 100 -370 100 370 {}
L 4 100 370 -100 370 {}
L 4 -100 370 -100 -370 {}
B 5 -122.5 -352.5 -117.5 -347.5 {name=en dir=in}
L 4 -120 -350 -100 -350 {}
T {en} -95 -356 0 0 0.15 0.15 {}
B 5 -122.5 -332.5 -117.5 -327.5 {name=pgood dir=in}
L 4 -120 -330 -100 -330 {}
T {pgood} -95 -336 0 0 0.15 0.15 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=rst_n dir=in}
L 4 -120 -310 -100 -310 {}
T {rst_n} -95 -316 0 0 0.15 0.15 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=ena_d dir=in}
L 4 -120 -290 -100 -290 {}
T {ena_d} -95 -296 0 0 0.15 0.15 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=isg_d dir=in}
L 4 -120 -270 -100 -270 {}
T {isg_d} -95 -276 0 0 0.15 0.15 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=im5_d dir=in}
L 4 -120 -250 -100 -250 {}
T {im5_d} -95 -256 0 0 0.15 0.15 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=im4_d dir=in}
L 4 -120 -230 -100 -230 {}
T {im4_d} -95 -236 0 0 0.15 0.15 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=im3_d dir=in}
L 4 -120 -210 -100 -210 {}
T {im3_d} -95 -216 0 0 0.15 0.15 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=im2_d dir=in}
L 4 -120 -190 -100 -190 {}
T {im2_d} -95 -196 0 0 0.15 0.15 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=im1_d dir=in}
L 4 -120 -170 -100 -170 {}
T {im1_d} -95 -176 0 0 0.15 0.15 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=im0_d dir=in}
L 4 -120 -150 -100 -150 {}
T {im0_d} -95 -156 0 0 0.15 0.15 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=qsg_d dir=in}
L 4 -120 -130 -100 -130 {}
T {qsg_d} -95 -136 0 0 0.15 0.15 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=qm5_d dir=in}
L 4 -120 -110 -100 -110 {}
T {qm5_d} -95 -116 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=qm4_d dir=in}
L 4 -120 -90 -100 -90 {}
T {qm4_d} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=qm3_d dir=in}
L 4 -120 -70 -100 -70 {}
T {qm3_d} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=qm2_d dir=in}
L 4 -120 -50 -100 -50 {}
T {qm2_d} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=qm1_d dir=in}
L 4 -120 -30 -100 -30 {}
T {qm1_d} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=qm0_d dir=in}
L 4 -120 -10 -100 -10 {}
T {qm0_d} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=rst_dec dir=out}
L 4 -120 10 -100 10 {}
T {rst_dec} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=ena dir=out}
L 4 -120 30 -100 30 {}
T {ena} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=isg dir=out}
L 4 -120 50 -100 50 {}
T {isg} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=im5 dir=out}
L 4 -120 70 -100 70 {}
T {im5} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=im4 dir=out}
L 4 -120 90 -100 90 {}
T {im4} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=im3 dir=out}
L 4 -120 110 -100 110 {}
T {im3} -95 104 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=im2 dir=out}
L 4 -120 130 -100 130 {}
T {im2} -95 124 0 0 0.15 0.15 {}
B 5 -122.5 147.5 -117.5 152.5 {name=im1 dir=out}
L 4 -120 150 -100 150 {}
T {im1} -95 144 0 0 0.15 0.15 {}
B 5 -122.5 167.5 -117.5 172.5 {name=im0 dir=out}
L 4 -120 170 -100 170 {}
T {im0} -95 164 0 0 0.15 0.15 {}
B 5 -122.5 187.5 -117.5 192.5 {name=qsg dir=out}
L 4 -120 190 -100 190 {}
T {qsg} -95 184 0 0 0.15 0.15 {}
B 5 -122.5 207.5 -117.5 212.5 {name=qm5 dir=out}
L 4 -120 210 -100 210 {}
T {qm5} -95 204 0 0 0.15 0.15 {}
B 5 -122.5 227.5 -117.5 232.5 {name=qm4 dir=out}
L 4 -120 230 -100 230 {}
T {qm4} -95 224 0 0 0.15 0.15 {}
B 5 -122.5 247.5 -117.5 252.5 {name=qm3 dir=out}
L 4 -120 250 -100 250 {}
T {qm3} -95 244 0 0 0.15 0.15 {}
B 5 -122.5 267.5 -117.5 272.5 {name=qm2 dir=out}
L 4 -120 270 -100 270 {}
T {qm2} -95 264 0 0 0.15 0.15 {}
B 5 -122.5 287.5 -117.5 292.5 {name=qm1 dir=out}
L 4 -120 290 -100 290 {}
T {qm1} -95 284 0 0 0.15 0.15 {}
B 5 -122.5 307.5 -117.5 312.5 {name=qm0 dir=out}
L 4 -120 310 -100 310 {}
T {qm0} -95 304 0 0 0.15 0.15 {}
B 5 -122.5 327.5 -117.5 332.5 {name=vdd dir=inout}
L 4 -120 330 -100 330 {}
T {vdd} -95 324 0 0 0.15 0.15 {}
B 5 -122.5 347.5 -117.5 352.5 {name=vss dir=inout}
L 4 -120 350 -100 350 {}
T {vss} -95 344 0 0 0.15 0.15 {}
T {@symname} -40 -395 0 0 0.3 0.3 {}
T {@name} 105 -385 0 0 0.2 0.2 {}
