v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=rfin}
C {opin.sym} -400 -440 0 0 {name=p2 lab=ip}
C {opin.sym} -400 -400 0 0 {name=p3 lab=in}
C {opin.sym} -400 -360 0 0 {name=p4 lab=qp}
C {opin.sym} -400 -320 0 0 {name=p5 lab=qn}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vss}
T {ppf: input coupling and two-stage RC polyphase filter, driven single-ended at in0 (in1..in3 on vcm).} -400 -700 0 0 0.3 0.3 {}
T {Poles 1/(2 pi R C): stage 1 100 ohm x 620 fF = 2.57 GHz, stage 2 150 ohm x 300 fF = 3.54 GHz (staggered for a flat I/Q ratio over 2.8-3.2 GHz).} -400 -650 0 0 0.2 0.2 {}
T {C2 stays at its pole value: the VGA gate load (about 0.2 pF an output) costs loss only, it does not move quadrature (design review R7).} -400 -620 0 0 0.2 0.2 {}
T {Output naming: dQ = v(qp)-v(qn) leads dI = v(ip)-v(in) by +90 deg.} -400 -590 0 0 0.2 0.2 {}
T {Wire load: none drawn here; the cell is drawn in layout/core.tcl and its extraction supplies the wiring (ideal capacitors fail LVS).} -400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cin model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=in0}
T {Cin 51.6 um square, about 4 pF: with Rb, tau 4 ns; 13 ohm at 3 GHz} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rb w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=in0}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vcm}
T {Rb about 1 kohm: the only DC path of the rfin island (tau 4 ns)} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1_0 w=4e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=in0}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=m0}
T {R1 about 100 ohm (rppd 4 um wide)} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1_0 model=cap_cmim w=20.3e-6 l=20.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=m0}
T {C1 about 620 fF: pole 2.57 GHz with R1} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1_1 w=4e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=m1}
T {R1 about 100 ohm (rppd 4 um wide)} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1_1 model=cap_cmim w=20.3e-6 l=20.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=m1}
T {C1 about 620 fF: pole 2.57 GHz with R1} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1_2 w=4e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=m2}
T {R1 about 100 ohm (rppd 4 um wide)} 2440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C1_2 model=cap_cmim w=20.3e-6 l=20.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 2800 30 0 0 {name=l16 lab=m2}
T {C1 about 620 fF: pole 2.57 GHz with R1} 2840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1_3 w=4e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=m3}
T {R1 about 100 ohm (rppd 4 um wide)} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=C1_3 model=cap_cmim w=20.3e-6 l=20.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l19 lab=in0}
C {lab_pin.sym} 400 280 0 0 {name=l20 lab=m3}
T {C1 about 620 fF: pole 2.57 GHz with R1} 440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=R2_0 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 0 {name=l21 lab=m0}
C {lab_pin.sym} 800 280 0 0 {name=l22 lab=ip}
T {R2 about 150 ohm} 840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C2_0 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l23 lab=m1}
C {lab_pin.sym} 1200 280 0 0 {name=l24 lab=ip}
T {C2 about 300 fF: pole 3.54 GHz with R2} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=R2_1 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 1600 280 0 0 {name=l26 lab=qn}
T {R2 about 150 ohm} 1640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 250 0 0 {name=C2_1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 2000 280 0 0 {name=l28 lab=qn}
T {C2 about 300 fF: pole 3.54 GHz with R2} 2040 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=R2_2 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 220 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 2400 280 0 0 {name=l30 lab=in}
T {R2 about 150 ohm} 2440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 250 0 0 {name=C2_2 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 220 0 0 {name=l31 lab=m3}
C {lab_pin.sym} 2800 280 0 0 {name=l32 lab=in}
T {C2 about 300 fF: pole 3.54 GHz with R2} 2840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R2_3 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=m3}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=qp}
T {R2 about 150 ohm} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C2_3 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l35 lab=m0}
C {lab_pin.sym} 400 530 0 0 {name=l36 lab=qp}
T {C2 about 300 fF: pole 3.54 GHz with R2} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=Cdec0 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 2400 530 0 0 {name=l46 lab=vss}
T {vcm decoupling, one of four 40.8 um squares (2.5 pF each, 10 pF in all): AC ground for in1..in3 and Rb; each under the kit's 75 um MIM limit (V3), one at each side of the ring} 2440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 500 0 0 {name=Cdec1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 470 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 2800 530 0 0 {name=l48 lab=vss}
T {vcm decoupling, 2.5 pF (40.8 um square), as Cdec0} 2840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=Cdec2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 0 780 0 0 {name=l50 lab=vss}
T {vcm decoupling, 2.5 pF (40.8 um square), as Cdec0} 40 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 750 0 0 {name=Cdec3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 400 780 0 0 {name=l52 lab=vss}
T {vcm decoupling, 2.5 pF (40.8 um square), as Cdec0} 440 790 0 0 0.15 0.15 {}
