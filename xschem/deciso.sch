v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {deciso: always-on isolation of the dead decoder's outputs (all on vdd). open = en & pgood & ena_d; each weight = open & w_d; ena = open; rst_dec = rst_n & pgood & en.} -200 -460 0 0 0.3 0.3 {}
T {Every gate is a NAND whose always-on input (en, pgood, open) has its NMOS at the foot of the pull-down stack, then an inverter: with that input low, a *_d input at any level (0, VDD/2, VDD) has an off device below it and a PMOS in parallel with an on one, so it turns nothing on and draws no current.} -200 -420 0 0 0.2 0.2 {}
T {Sizes: minimum-length gates; output inverters 1u / 2u drive a weight line (mag5: 32 unit switches, 160u of gate, about 0.5 pF) in about 1 ns; the output PMOS, off in sleep, is the leakage that counts (about 7 nA each at fast_hot).} -200 -395 0 0 0.2 0.2 {}
C {ipin.sym} -600 -270 0 0 {name=p1 lab=en}
C {ipin.sym} -600 -240 0 0 {name=p2 lab=pgood}
C {ipin.sym} -600 -210 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=ena_d}
C {ipin.sym} -600 -150 0 0 {name=p5 lab=isg_d}
C {ipin.sym} -600 -120 0 0 {name=p6 lab=im5_d}
C {ipin.sym} -600 -90 0 0 {name=p7 lab=im4_d}
C {ipin.sym} -600 -60 0 0 {name=p8 lab=im3_d}
C {ipin.sym} -600 -30 0 0 {name=p9 lab=im2_d}
C {ipin.sym} -600 0 0 0 {name=p10 lab=im1_d}
C {ipin.sym} -600 30 0 0 {name=p11 lab=im0_d}
C {ipin.sym} -600 60 0 0 {name=p12 lab=qsg_d}
C {ipin.sym} -600 90 0 0 {name=p13 lab=qm5_d}
C {ipin.sym} -600 120 0 0 {name=p14 lab=qm4_d}
C {ipin.sym} -600 150 0 0 {name=p15 lab=qm3_d}
C {ipin.sym} -600 180 0 0 {name=p16 lab=qm2_d}
C {ipin.sym} -600 210 0 0 {name=p17 lab=qm1_d}
C {ipin.sym} -600 240 0 0 {name=p18 lab=qm0_d}
C {opin.sym} -600 270 0 0 {name=p19 lab=rst_dec}
C {opin.sym} -600 300 0 0 {name=p20 lab=ena}
C {opin.sym} -600 330 0 0 {name=p21 lab=isg}
C {opin.sym} -600 360 0 0 {name=p22 lab=im5}
C {opin.sym} -600 390 0 0 {name=p23 lab=im4}
C {opin.sym} -600 420 0 0 {name=p24 lab=im3}
C {opin.sym} -600 450 0 0 {name=p25 lab=im2}
C {opin.sym} -600 480 0 0 {name=p26 lab=im1}
C {opin.sym} -600 510 0 0 {name=p27 lab=im0}
C {opin.sym} -600 540 0 0 {name=p28 lab=qsg}
C {opin.sym} -600 570 0 0 {name=p29 lab=qm5}
C {opin.sym} -600 600 0 0 {name=p30 lab=qm4}
C {opin.sym} -600 630 0 0 {name=p31 lab=qm3}
C {opin.sym} -600 660 0 0 {name=p32 lab=qm2}
C {opin.sym} -600 690 0 0 {name=p33 lab=qm1}
C {opin.sym} -600 720 0 0 {name=p34 lab=qm0}
C {iopin.sym} -600 750 0 0 {name=p35 lab=vdd}
C {iopin.sym} -600 780 0 0 {name=p36 lab=vss}
T {open: NAND3 (en, pgood, ena_d), en's NMOS at the foot, then an inverter; ena is open itself} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MOPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nopen}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MOPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=pgood}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=nopen}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MOPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=ena_d}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=nopen}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MONC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=ena_d}
C {lab_pin.sym} 20 170 0 0 {name=l14 lab=nopen}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=no1}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MONB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=pgood}
C {lab_pin.sym} 20 370 0 0 {name=l18 lab=no1}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=no2}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MONA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=en}
C {lab_pin.sym} 20 570 0 0 {name=l22 lab=no2}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MOIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=nopen}
C {lab_pin.sym} 620 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=ena}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MOIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=nopen}
C {lab_pin.sym} 620 170 0 0 {name=l30 lab=ena}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
T {rst_dec: NAND3 (rst_n, pgood, en), en's NMOS at the foot, then an inverter: the decoder's reset held until the rail is up and in every sleep} 1000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MRPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=en}
C {lab_pin.sym} 1020 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=nrst}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MRPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l37 lab=pgood}
C {lab_pin.sym} 1220 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=nrst}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MRPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l41 lab=rst_n}
C {lab_pin.sym} 1420 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=nrst}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MRNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l45 lab=rst_n}
C {lab_pin.sym} 1020 170 0 0 {name=l46 lab=nrst}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=nr1}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MRNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l49 lab=pgood}
C {lab_pin.sym} 1020 370 0 0 {name=l50 lab=nr1}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=nr2}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MRNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1020 570 0 0 {name=l54 lab=nr2}
C {lab_pin.sym} 1020 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MRIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l57 lab=nrst}
C {lab_pin.sym} 1620 -30 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l59 lab=rst_dec}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MRIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l61 lab=nrst}
C {lab_pin.sym} 1620 170 0 0 {name=l62 lab=rst_dec}
C {lab_pin.sym} 1620 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=vss}
T {weights: NAND2 (ena, w_d), ena's NMOS at the foot, then an inverter, one a line} 0 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Misg_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=ena}
C {lab_pin.sym} 20 970 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l67 lab=nisg}
C {lab_pin.sym} 20 1000 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Misg_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l69 lab=isg_d}
C {lab_pin.sym} 220 970 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 220 1030 0 0 {name=l71 lab=nisg}
C {lab_pin.sym} 220 1000 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Misg_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l73 lab=isg_d}
C {lab_pin.sym} 20 1170 0 0 {name=l74 lab=nisg}
C {lab_pin.sym} 20 1230 0 0 {name=l75 lab=misg}
C {lab_pin.sym} 20 1200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Misg_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l77 lab=ena}
C {lab_pin.sym} 20 1370 0 0 {name=l78 lab=misg}
C {lab_pin.sym} 20 1430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Misg_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l81 lab=nisg}
C {lab_pin.sym} 420 970 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 420 1030 0 0 {name=l83 lab=isg}
C {lab_pin.sym} 420 1000 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Misg_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l85 lab=nisg}
C {lab_pin.sym} 420 1170 0 0 {name=l86 lab=isg}
C {lab_pin.sym} 420 1230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mim5_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l89 lab=ena}
C {lab_pin.sym} 920 970 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 920 1030 0 0 {name=l91 lab=nim5}
C {lab_pin.sym} 920 1000 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=Mim5_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 0 {name=l93 lab=im5_d}
C {lab_pin.sym} 1120 970 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1120 1030 0 0 {name=l95 lab=nim5}
C {lab_pin.sym} 1120 1000 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=Mim5_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l97 lab=im5_d}
C {lab_pin.sym} 920 1170 0 0 {name=l98 lab=nim5}
C {lab_pin.sym} 920 1230 0 0 {name=l99 lab=mim5}
C {lab_pin.sym} 920 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=Mim5_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1400 0 0 {name=l101 lab=ena}
C {lab_pin.sym} 920 1370 0 0 {name=l102 lab=mim5}
C {lab_pin.sym} 920 1430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=Mim5_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l105 lab=nim5}
C {lab_pin.sym} 1320 970 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1320 1030 0 0 {name=l107 lab=im5}
C {lab_pin.sym} 1320 1000 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=Mim5_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=l109 lab=nim5}
C {lab_pin.sym} 1320 1170 0 0 {name=l110 lab=im5}
C {lab_pin.sym} 1320 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=Mim4_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l113 lab=ena}
C {lab_pin.sym} 1820 970 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1820 1030 0 0 {name=l115 lab=nim4}
C {lab_pin.sym} 1820 1000 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=Mim4_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l117 lab=im4_d}
C {lab_pin.sym} 2020 970 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2020 1030 0 0 {name=l119 lab=nim4}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=Mim4_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l121 lab=im4_d}
C {lab_pin.sym} 1820 1170 0 0 {name=l122 lab=nim4}
C {lab_pin.sym} 1820 1230 0 0 {name=l123 lab=mim4}
C {lab_pin.sym} 1820 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=Mim4_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1400 0 0 {name=l125 lab=ena}
C {lab_pin.sym} 1820 1370 0 0 {name=l126 lab=mim4}
C {lab_pin.sym} 1820 1430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=Mim4_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1000 0 0 {name=l129 lab=nim4}
C {lab_pin.sym} 2220 970 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2220 1030 0 0 {name=l131 lab=im4}
C {lab_pin.sym} 2220 1000 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=Mim4_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1200 0 0 {name=l133 lab=nim4}
C {lab_pin.sym} 2220 1170 0 0 {name=l134 lab=im4}
C {lab_pin.sym} 2220 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1000 0 0 {name=Mim3_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1000 0 0 {name=l137 lab=ena}
C {lab_pin.sym} 2720 970 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2720 1030 0 0 {name=l139 lab=nim3}
C {lab_pin.sym} 2720 1000 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1000 0 0 {name=Mim3_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1000 0 0 {name=l141 lab=im3_d}
C {lab_pin.sym} 2920 970 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2920 1030 0 0 {name=l143 lab=nim3}
C {lab_pin.sym} 2920 1000 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1200 0 0 {name=Mim3_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1200 0 0 {name=l145 lab=im3_d}
C {lab_pin.sym} 2720 1170 0 0 {name=l146 lab=nim3}
C {lab_pin.sym} 2720 1230 0 0 {name=l147 lab=mim3}
C {lab_pin.sym} 2720 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=Mim3_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1400 0 0 {name=l149 lab=ena}
C {lab_pin.sym} 2720 1370 0 0 {name=l150 lab=mim3}
C {lab_pin.sym} 2720 1430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2720 1400 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1000 0 0 {name=Mim3_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1000 0 0 {name=l153 lab=nim3}
C {lab_pin.sym} 3120 970 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 3120 1030 0 0 {name=l155 lab=im3}
C {lab_pin.sym} 3120 1000 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1200 0 0 {name=Mim3_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1200 0 0 {name=l157 lab=nim3}
C {lab_pin.sym} 3120 1170 0 0 {name=l158 lab=im3}
C {lab_pin.sym} 3120 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3120 1200 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1000 0 0 {name=Mim2_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1000 0 0 {name=l161 lab=ena}
C {lab_pin.sym} 3620 970 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 3620 1030 0 0 {name=l163 lab=nim2}
C {lab_pin.sym} 3620 1000 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1000 0 0 {name=Mim2_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 1000 0 0 {name=l165 lab=im2_d}
C {lab_pin.sym} 3820 970 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 3820 1030 0 0 {name=l167 lab=nim2}
C {lab_pin.sym} 3820 1000 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1200 0 0 {name=Mim2_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1200 0 0 {name=l169 lab=im2_d}
C {lab_pin.sym} 3620 1170 0 0 {name=l170 lab=nim2}
C {lab_pin.sym} 3620 1230 0 0 {name=l171 lab=mim2}
C {lab_pin.sym} 3620 1200 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=Mim2_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1400 0 0 {name=l173 lab=ena}
C {lab_pin.sym} 3620 1370 0 0 {name=l174 lab=mim2}
C {lab_pin.sym} 3620 1430 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3620 1400 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=Mim2_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 1000 0 0 {name=l177 lab=nim2}
C {lab_pin.sym} 4020 970 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 4020 1030 0 0 {name=l179 lab=im2}
C {lab_pin.sym} 4020 1000 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=Mim2_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1200 0 0 {name=l181 lab=nim2}
C {lab_pin.sym} 4020 1170 0 0 {name=l182 lab=im2}
C {lab_pin.sym} 4020 1230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 4020 1200 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1000 0 0 {name=Mim1_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 1000 0 0 {name=l185 lab=ena}
C {lab_pin.sym} 4520 970 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 4520 1030 0 0 {name=l187 lab=nim1}
C {lab_pin.sym} 4520 1000 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1000 0 0 {name=Mim1_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 1000 0 0 {name=l189 lab=im1_d}
C {lab_pin.sym} 4720 970 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 4720 1030 0 0 {name=l191 lab=nim1}
C {lab_pin.sym} 4720 1000 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1200 0 0 {name=Mim1_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 1200 0 0 {name=l193 lab=im1_d}
C {lab_pin.sym} 4520 1170 0 0 {name=l194 lab=nim1}
C {lab_pin.sym} 4520 1230 0 0 {name=l195 lab=mim1}
C {lab_pin.sym} 4520 1200 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1400 0 0 {name=Mim1_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 1400 0 0 {name=l197 lab=ena}
C {lab_pin.sym} 4520 1370 0 0 {name=l198 lab=mim1}
C {lab_pin.sym} 4520 1430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 4520 1400 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1000 0 0 {name=Mim1_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 1000 0 0 {name=l201 lab=nim1}
C {lab_pin.sym} 4920 970 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 4920 1030 0 0 {name=l203 lab=im1}
C {lab_pin.sym} 4920 1000 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1200 0 0 {name=Mim1_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 1200 0 0 {name=l205 lab=nim1}
C {lab_pin.sym} 4920 1170 0 0 {name=l206 lab=im1}
C {lab_pin.sym} 4920 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4920 1200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1000 0 0 {name=Mim0_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 1000 0 0 {name=l209 lab=ena}
C {lab_pin.sym} 5420 970 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 5420 1030 0 0 {name=l211 lab=nim0}
C {lab_pin.sym} 5420 1000 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1000 0 0 {name=Mim0_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 1000 0 0 {name=l213 lab=im0_d}
C {lab_pin.sym} 5620 970 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 5620 1030 0 0 {name=l215 lab=nim0}
C {lab_pin.sym} 5620 1000 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1200 0 0 {name=Mim0_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 1200 0 0 {name=l217 lab=im0_d}
C {lab_pin.sym} 5420 1170 0 0 {name=l218 lab=nim0}
C {lab_pin.sym} 5420 1230 0 0 {name=l219 lab=mim0}
C {lab_pin.sym} 5420 1200 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1400 0 0 {name=Mim0_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 1400 0 0 {name=l221 lab=ena}
C {lab_pin.sym} 5420 1370 0 0 {name=l222 lab=mim0}
C {lab_pin.sym} 5420 1430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 5420 1400 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 1000 0 0 {name=Mim0_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5780 1000 0 0 {name=l225 lab=nim0}
C {lab_pin.sym} 5820 970 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 5820 1030 0 0 {name=l227 lab=im0}
C {lab_pin.sym} 5820 1000 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 1200 0 0 {name=Mim0_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 1200 0 0 {name=l229 lab=nim0}
C {lab_pin.sym} 5820 1170 0 0 {name=l230 lab=im0}
C {lab_pin.sym} 5820 1230 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 5820 1200 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=Mqsg_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l233 lab=ena}
C {lab_pin.sym} 20 1870 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 20 1930 0 0 {name=l235 lab=nqsg}
C {lab_pin.sym} 20 1900 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1900 0 0 {name=Mqsg_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1900 0 0 {name=l237 lab=qsg_d}
C {lab_pin.sym} 220 1870 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 220 1930 0 0 {name=l239 lab=nqsg}
C {lab_pin.sym} 220 1900 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Mqsg_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l241 lab=qsg_d}
C {lab_pin.sym} 20 2070 0 0 {name=l242 lab=nqsg}
C {lab_pin.sym} 20 2130 0 0 {name=l243 lab=mqsg}
C {lab_pin.sym} 20 2100 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=Mqsg_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l245 lab=ena}
C {lab_pin.sym} 20 2270 0 0 {name=l246 lab=mqsg}
C {lab_pin.sym} 20 2330 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=Mqsg_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1900 0 0 {name=l249 lab=nqsg}
C {lab_pin.sym} 420 1870 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 420 1930 0 0 {name=l251 lab=qsg}
C {lab_pin.sym} 420 1900 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=Mqsg_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l253 lab=nqsg}
C {lab_pin.sym} 420 2070 0 0 {name=l254 lab=qsg}
C {lab_pin.sym} 420 2130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=Mqm5_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1900 0 0 {name=l257 lab=ena}
C {lab_pin.sym} 920 1870 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 920 1930 0 0 {name=l259 lab=nqm5}
C {lab_pin.sym} 920 1900 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1900 0 0 {name=Mqm5_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1900 0 0 {name=l261 lab=qm5_d}
C {lab_pin.sym} 1120 1870 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 1120 1930 0 0 {name=l263 lab=nqm5}
C {lab_pin.sym} 1120 1900 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=Mqm5_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2100 0 0 {name=l265 lab=qm5_d}
C {lab_pin.sym} 920 2070 0 0 {name=l266 lab=nqm5}
C {lab_pin.sym} 920 2130 0 0 {name=l267 lab=mqm5}
C {lab_pin.sym} 920 2100 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=Mqm5_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2300 0 0 {name=l269 lab=ena}
C {lab_pin.sym} 920 2270 0 0 {name=l270 lab=mqm5}
C {lab_pin.sym} 920 2330 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 920 2300 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=Mqm5_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1900 0 0 {name=l273 lab=nqm5}
C {lab_pin.sym} 1320 1870 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 1320 1930 0 0 {name=l275 lab=qm5}
C {lab_pin.sym} 1320 1900 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2100 0 0 {name=Mqm5_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2100 0 0 {name=l277 lab=nqm5}
C {lab_pin.sym} 1320 2070 0 0 {name=l278 lab=qm5}
C {lab_pin.sym} 1320 2130 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1320 2100 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=Mqm4_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1900 0 0 {name=l281 lab=ena}
C {lab_pin.sym} 1820 1870 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 1820 1930 0 0 {name=l283 lab=nqm4}
C {lab_pin.sym} 1820 1900 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=Mqm4_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1900 0 0 {name=l285 lab=qm4_d}
C {lab_pin.sym} 2020 1870 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 2020 1930 0 0 {name=l287 lab=nqm4}
C {lab_pin.sym} 2020 1900 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=Mqm4_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2100 0 0 {name=l289 lab=qm4_d}
C {lab_pin.sym} 1820 2070 0 0 {name=l290 lab=nqm4}
C {lab_pin.sym} 1820 2130 0 0 {name=l291 lab=mqm4}
C {lab_pin.sym} 1820 2100 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=Mqm4_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2300 0 0 {name=l293 lab=ena}
C {lab_pin.sym} 1820 2270 0 0 {name=l294 lab=mqm4}
C {lab_pin.sym} 1820 2330 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1820 2300 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1900 0 0 {name=Mqm4_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1900 0 0 {name=l297 lab=nqm4}
C {lab_pin.sym} 2220 1870 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 2220 1930 0 0 {name=l299 lab=qm4}
C {lab_pin.sym} 2220 1900 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2100 0 0 {name=Mqm4_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2100 0 0 {name=l301 lab=nqm4}
C {lab_pin.sym} 2220 2070 0 0 {name=l302 lab=qm4}
C {lab_pin.sym} 2220 2130 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2220 2100 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1900 0 0 {name=Mqm3_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1900 0 0 {name=l305 lab=ena}
C {lab_pin.sym} 2720 1870 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 2720 1930 0 0 {name=l307 lab=nqm3}
C {lab_pin.sym} 2720 1900 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1900 0 0 {name=Mqm3_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1900 0 0 {name=l309 lab=qm3_d}
C {lab_pin.sym} 2920 1870 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 2920 1930 0 0 {name=l311 lab=nqm3}
C {lab_pin.sym} 2920 1900 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2100 0 0 {name=Mqm3_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2100 0 0 {name=l313 lab=qm3_d}
C {lab_pin.sym} 2720 2070 0 0 {name=l314 lab=nqm3}
C {lab_pin.sym} 2720 2130 0 0 {name=l315 lab=mqm3}
C {lab_pin.sym} 2720 2100 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2300 0 0 {name=Mqm3_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 2300 0 0 {name=l317 lab=ena}
C {lab_pin.sym} 2720 2270 0 0 {name=l318 lab=mqm3}
C {lab_pin.sym} 2720 2330 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2720 2300 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1900 0 0 {name=Mqm3_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1900 0 0 {name=l321 lab=nqm3}
C {lab_pin.sym} 3120 1870 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 3120 1930 0 0 {name=l323 lab=qm3}
C {lab_pin.sym} 3120 1900 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2100 0 0 {name=Mqm3_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 2100 0 0 {name=l325 lab=nqm3}
C {lab_pin.sym} 3120 2070 0 0 {name=l326 lab=qm3}
C {lab_pin.sym} 3120 2130 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 3120 2100 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1900 0 0 {name=Mqm2_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1900 0 0 {name=l329 lab=ena}
C {lab_pin.sym} 3620 1870 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 3620 1930 0 0 {name=l331 lab=nqm2}
C {lab_pin.sym} 3620 1900 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1900 0 0 {name=Mqm2_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 1900 0 0 {name=l333 lab=qm2_d}
C {lab_pin.sym} 3820 1870 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 3820 1930 0 0 {name=l335 lab=nqm2}
C {lab_pin.sym} 3820 1900 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2100 0 0 {name=Mqm2_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2100 0 0 {name=l337 lab=qm2_d}
C {lab_pin.sym} 3620 2070 0 0 {name=l338 lab=nqm2}
C {lab_pin.sym} 3620 2130 0 0 {name=l339 lab=mqm2}
C {lab_pin.sym} 3620 2100 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2300 0 0 {name=Mqm2_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2300 0 0 {name=l341 lab=ena}
C {lab_pin.sym} 3620 2270 0 0 {name=l342 lab=mqm2}
C {lab_pin.sym} 3620 2330 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 3620 2300 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1900 0 0 {name=Mqm2_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 1900 0 0 {name=l345 lab=nqm2}
C {lab_pin.sym} 4020 1870 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 4020 1930 0 0 {name=l347 lab=qm2}
C {lab_pin.sym} 4020 1900 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2100 0 0 {name=Mqm2_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 2100 0 0 {name=l349 lab=nqm2}
C {lab_pin.sym} 4020 2070 0 0 {name=l350 lab=qm2}
C {lab_pin.sym} 4020 2130 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 4020 2100 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1900 0 0 {name=Mqm1_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 1900 0 0 {name=l353 lab=ena}
C {lab_pin.sym} 4520 1870 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 4520 1930 0 0 {name=l355 lab=nqm1}
C {lab_pin.sym} 4520 1900 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1900 0 0 {name=Mqm1_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 1900 0 0 {name=l357 lab=qm1_d}
C {lab_pin.sym} 4720 1870 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 4720 1930 0 0 {name=l359 lab=nqm1}
C {lab_pin.sym} 4720 1900 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2100 0 0 {name=Mqm1_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 2100 0 0 {name=l361 lab=qm1_d}
C {lab_pin.sym} 4520 2070 0 0 {name=l362 lab=nqm1}
C {lab_pin.sym} 4520 2130 0 0 {name=l363 lab=mqm1}
C {lab_pin.sym} 4520 2100 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2300 0 0 {name=Mqm1_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 2300 0 0 {name=l365 lab=ena}
C {lab_pin.sym} 4520 2270 0 0 {name=l366 lab=mqm1}
C {lab_pin.sym} 4520 2330 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 4520 2300 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1900 0 0 {name=Mqm1_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 1900 0 0 {name=l369 lab=nqm1}
C {lab_pin.sym} 4920 1870 0 0 {name=l370 lab=vdd}
C {lab_pin.sym} 4920 1930 0 0 {name=l371 lab=qm1}
C {lab_pin.sym} 4920 1900 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2100 0 0 {name=Mqm1_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 2100 0 0 {name=l373 lab=nqm1}
C {lab_pin.sym} 4920 2070 0 0 {name=l374 lab=qm1}
C {lab_pin.sym} 4920 2130 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 4920 2100 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1900 0 0 {name=Mqm0_PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 1900 0 0 {name=l377 lab=ena}
C {lab_pin.sym} 5420 1870 0 0 {name=l378 lab=vdd}
C {lab_pin.sym} 5420 1930 0 0 {name=l379 lab=nqm0}
C {lab_pin.sym} 5420 1900 0 0 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1900 0 0 {name=Mqm0_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 1900 0 0 {name=l381 lab=qm0_d}
C {lab_pin.sym} 5620 1870 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 5620 1930 0 0 {name=l383 lab=nqm0}
C {lab_pin.sym} 5620 1900 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 2100 0 0 {name=Mqm0_ND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 2100 0 0 {name=l385 lab=qm0_d}
C {lab_pin.sym} 5420 2070 0 0 {name=l386 lab=nqm0}
C {lab_pin.sym} 5420 2130 0 0 {name=l387 lab=mqm0}
C {lab_pin.sym} 5420 2100 0 0 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 2300 0 0 {name=Mqm0_NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 2300 0 0 {name=l389 lab=ena}
C {lab_pin.sym} 5420 2270 0 0 {name=l390 lab=mqm0}
C {lab_pin.sym} 5420 2330 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 5420 2300 0 0 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 1900 0 0 {name=Mqm0_IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5780 1900 0 0 {name=l393 lab=nqm0}
C {lab_pin.sym} 5820 1870 0 0 {name=l394 lab=vdd}
C {lab_pin.sym} 5820 1930 0 0 {name=l395 lab=qm0}
C {lab_pin.sym} 5820 1900 0 0 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 2100 0 0 {name=Mqm0_IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 2100 0 0 {name=l397 lab=nqm0}
C {lab_pin.sym} 5820 2070 0 0 {name=l398 lab=qm0}
C {lab_pin.sym} 5820 2130 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 5820 2100 0 0 {name=l400 lab=vss}
