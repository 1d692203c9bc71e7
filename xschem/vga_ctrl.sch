v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vga_ctrl: the control of one VGA, beside its 63 vga_unit cells. The ibn diode sets every unit's tail (1:1); en = 0 pulls ibn to vss.} -400 -900 0 0 0.25 0.25 {}
T {qs = en and not sign (straight), qx = en and sign (crossed): the sign-quad gates sit at vdd or vss, so the conducting pair cascodes the signal pair.} -400 -870 0 0 0.25 0.25 {}
T {magb<k> = not mag<k> drives the dummy steering switches of bit k (2^k units); mag<k> comes straight from the pin to the signal ones.} -400 -840 0 0 0.25 0.25 {}
T {Inverter widths follow the gate load: bit k drives 2^k units of 3/0.13 um switches (about 7 fF a unit).} -400 -810 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=sign}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=mag5}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=mag4}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=mag3}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=mag2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=mag1}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=mag0}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=ibn}
C {opin.sym} -400 -340 0 0 {name=p10 lab=qs}
C {opin.sym} -400 -300 0 0 {name=p11 lab=qx}
C {opin.sym} -400 -260 0 0 {name=p12 lab=magb5}
C {opin.sym} -400 -220 0 0 {name=p13 lab=magb4}
C {opin.sym} -400 -180 0 0 {name=p14 lab=magb3}
C {opin.sym} -400 -140 0 0 {name=p15 lab=magb2}
C {opin.sym} -400 -100 0 0 {name=p16 lab=magb1}
C {opin.sym} -400 -60 0 0 {name=p17 lab=magb0}
C {iopin.sym} -400 -20 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Ienp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {inverter en_b, minimum-length, 2:1 for equal edges} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Ienn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {inverter en_b} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mpd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {en = 0: ibn to vss, every tail off; 2 um holds it under the bench's 50 uA at 0.1 V} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mdio l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ibn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {ibn diode, the same device as one unit tail (16/0.5 um, 8 fingers): 50 uA in, 50 uA a unit out} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Isgp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=sign}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=sign_b}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {inverter sign_b} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Isgn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=sign_b}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=sign}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {inverter sign_b} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Nqspa l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=sign}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=Nqs_x}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
T {qs = nor(sign, en_b): series PMOS 4 um each for a rise like the NMOS fall into 63 x 4 cascode gates (about 0.3 pF)} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=Nqspb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=Nqs_x}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 420 280 0 0 {name=l31 lab=qs}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=vdd}
T {qs nor, second series PMOS} 440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=Nqsna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=qs}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=sign}
C {lab_pin.sym} 820 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l36 lab=vss}
T {qs nor, pull-down on sign} 840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=Nqsnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l37 lab=qs}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 1220 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=vss}
T {qs nor, pull-down on en_b (power-down: quads off)} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Nqxpa l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=sign_b}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=Nqx_x}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=vdd}
T {qx = nor(sign_b, en_b): the same gate as qs} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=Nqxpb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l45 lab=Nqx_x}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 420 530 0 0 {name=l47 lab=qx}
C {lab_pin.sym} 420 500 0 0 {name=l48 lab=vdd}
T {qx nor, second series PMOS} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=Nqxna l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l49 lab=qx}
C {lab_pin.sym} 780 500 0 0 {name=l50 lab=sign_b}
C {lab_pin.sym} 820 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l52 lab=vss}
T {qx nor, pull-down on sign_b} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Nqxnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l53 lab=qx}
C {lab_pin.sym} 1180 500 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 1220 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l56 lab=vss}
T {qx nor, pull-down on en_b} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=Imag0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l58 lab=mag0}
C {lab_pin.sym} 20 780 0 0 {name=l59 lab=magb0}
C {lab_pin.sym} 20 750 0 0 {name=l60 lab=vdd}
T {magb0 inverter: 1 unit of load, minimum 2/1 um} 40 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=Imag0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l61 lab=magb0}
C {lab_pin.sym} 380 750 0 0 {name=l62 lab=mag0}
C {lab_pin.sym} 420 780 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l64 lab=vss}
T {magb0 inverter} 440 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=Imag1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 780 750 0 0 {name=l66 lab=mag1}
C {lab_pin.sym} 820 780 0 0 {name=l67 lab=magb1}
C {lab_pin.sym} 820 750 0 0 {name=l68 lab=vdd}
T {magb1 inverter: 2 units} 840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=Imag1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l69 lab=magb1}
C {lab_pin.sym} 1180 750 0 0 {name=l70 lab=mag1}
C {lab_pin.sym} 1220 780 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 750 0 0 {name=l72 lab=vss}
T {magb1 inverter} 1240 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=Imag2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 750 0 0 {name=l74 lab=mag2}
C {lab_pin.sym} 1620 780 0 0 {name=l75 lab=magb2}
C {lab_pin.sym} 1620 750 0 0 {name=l76 lab=vdd}
T {magb2 inverter: 4 units} 1640 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=Imag2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=l77 lab=magb2}
C {lab_pin.sym} 1980 750 0 0 {name=l78 lab=mag2}
C {lab_pin.sym} 2020 780 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 750 0 0 {name=l80 lab=vss}
T {magb2 inverter} 2040 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Imag3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=mag3}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=magb3}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vdd}
T {magb3 inverter: 8 units} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Imag3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=magb3}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=mag3}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=vss}
T {magb3 inverter} 440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Imag4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=mag4}
C {lab_pin.sym} 820 1030 0 0 {name=l91 lab=magb4}
C {lab_pin.sym} 820 1000 0 0 {name=l92 lab=vdd}
T {magb4 inverter: 16 units, twice as wide} 840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Imag4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l93 lab=magb4}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=mag4}
C {lab_pin.sym} 1220 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=vss}
T {magb4 inverter} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=Imag5p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l98 lab=mag5}
C {lab_pin.sym} 1620 1030 0 0 {name=l99 lab=magb5}
C {lab_pin.sym} 1620 1000 0 0 {name=l100 lab=vdd}
T {magb5 inverter: 32 units, four times as wide} 1640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Imag5n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l101 lab=magb5}
C {lab_pin.sym} 1980 1000 0 0 {name=l102 lab=mag5}
C {lab_pin.sym} 2020 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l104 lab=vss}
T {magb5 inverter} 2040 1040 0 0 0.15 0.15 {}
