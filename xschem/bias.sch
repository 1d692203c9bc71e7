v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=en}
C {opin.sym} -400 -520 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ibn_i}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ibn_q}
C {opin.sym} -400 -400 0 0 {name=p6 lab=ibn_l}
C {opin.sym} -400 -360 0 0 {name=p7 lab=ibn_d}
C {opin.sym} -400 -320 0 0 {name=p8 lab=ibn_s}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
T {bias: IBIAS (50 uA from the bench) into an NMOS diode, one NMOS leg into a PMOS diode, a PMOS mirror leg of 50 uA out of each ibn pin,} -400 -900 0 0 0.25 0.25 {}
T {and VCM from a loop: a replica of 8 unit halves (cascode, signal device and switch copies on 4 tail copies at the unit's current density) follows vcm down to rt,} -400 -870 0 0 0.25 0.25 {}
T {and an OTA holds rt at vref = 5/24 of vdd (0.225 V at 1.08 V, a ratio of one resistor material) by a shunt MSK pulling vcm down through RF from the header: the unit tail node sits at vref whatever the poly corner (design review X1).} -400 -840 0 0 0.25 0.25 {}
T {en = 0: ibias node to vss, PMOS mirror gate to vdd (every leg, the OTA and the replica off), header off, shunt gate and vcm pulled to vss. The loop needs no start-up: its currents come from the IBIAS mirror.} -400 -810 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Ienp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {local inverter: en_b} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Ienn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN0 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {IBIAS diode 8/4 um: strong inversion and long L, so that the legs copy 50 uA within 2% at a drain of 0.75 V; 8/4 rather than 4/2 halves the legs' current mismatch (VCM spread 4.2 to 2.1 mV sigma at slow_cold)} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNpd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {en = 0: NMOS mirror gate to vss} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN1 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {1:1 leg, 50 uA into the PMOS diode (8/4 um, as MN0)} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP0 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=vdd}
T {PMOS diode, 64/0.5 um a 50 uA: L for the copy at the ibn pins (about one Vgs above vss)} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l26 lab=en}
C {lab_pin.sym} 420 280 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 420 250 0 0 {name=l28 lab=vdd}
T {en = 0: PMOS mirror gate to vdd} 440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MP1 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 820 280 0 0 {name=l31 lab=ibn_i}
C {lab_pin.sym} 820 250 0 0 {name=l32 lab=vdd}
T {50 uA out of ibn_i (1:1)} 840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MP2 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=ibn_q}
C {lab_pin.sym} 1220 250 0 0 {name=l36 lab=vdd}
T {50 uA out of ibn_q (1:1)} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MP3 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1580 250 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 1620 280 0 0 {name=l39 lab=ibn_l}
C {lab_pin.sym} 1620 250 0 0 {name=l40 lab=vdd}
T {50 uA out of ibn_l (1:1)} 1640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MP4 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 250 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 2020 280 0 0 {name=l43 lab=ibn_d}
C {lab_pin.sym} 2020 250 0 0 {name=l44 lab=vdd}
T {50 uA out of ibn_d (1:1)} 2040 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MP5 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2380 250 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 2420 280 0 0 {name=l47 lab=ibn_s}
C {lab_pin.sym} 2420 250 0 0 {name=l48 lab=vdd}
T {50 uA out of ibn_s (1:1)} 2440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MVpd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 1180 500 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 1220 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l52 lab=vss}
T {en = 0: vcm pulled to vss} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPV l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 20 530 0 0 {name=l55 lab=hv}
C {lab_pin.sym} 20 500 0 0 {name=l56 lab=vdd}
T {VCM header, gate en_b: a switch, not a current source, so vcm may sit 80 mV under vdd at slow_cold (W4: the old feed had 88 mV and lost current near triode); 100/0.13 um drops under 2 mV at its 0.1-0.5 mA} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RF w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l57 lab=hv}
C {lab_pin.sym} 400 530 0 0 {name=l58 lab=vcm}
T {RF 1 kohm (1 x 3.6 um): the shunt's load; 75 uA through it at slow_cold, 270 uA at typ (vdd - vcm 81 and 267 mV); lower RF costs current at typ, higher RF slows the loop (1.5 kohm: wake-up to 5 mV 130 ns at slow_cold, scratch transient)} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MSK l=0.26u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 780 500 0 0 {name=l60 lab=gk}
C {lab_pin.sym} 820 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l62 lab=vss}
T {shunt, 20/0.26 um: 75-490 uA over the corners with its gate at 0.36-0.46 V, inside the OTA's output range} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CM model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l63 lab=gk}
C {lab_pin.sym} 1200 530 0 0 {name=l64 lab=vcm}
T {CM 0.5 pF, gk to vcm (bottom plate on vcm, beside its 9-11 pF): Miller compensation round MSK; a 20 uA step on vcm settles without ringing (overshoot under 0.5 mV), wake-up to 5 mV in 25-66 ns over the corners; 2 pF from gk to vss instead took 110 ns at slow_cold (scratch transients)} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MGpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=gk}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=en_b}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=vss}
T {en = 0: shunt gate to vss; no current in use, so the smallest device} 1640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP6 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 20 780 0 0 {name=l71 lab=tdg}
C {lab_pin.sym} 20 750 0 0 {name=l72 lab=vdd}
T {50 uA into the tail copy's diode (1:1, as MP1-MP5)} 40 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MTD l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l73 lab=tdg}
C {lab_pin.sym} 380 750 0 0 {name=l74 lab=tdg}
C {lab_pin.sym} 420 780 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l76 lab=vss}
T {tail diode, the unit's ibn diode and tail device (16/0.5 um, 8 fingers): the tail copies work at the unit density} 440 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MTR l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l77 lab=rt}
C {lab_pin.sym} 780 750 0 0 {name=l78 lab=tdg}
C {lab_pin.sym} 820 780 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 750 0 0 {name=l80 lab=vss}
T {4 tail copies (64/0.5 um): 4 units' current, about 170 uA at rt = 0.22 V, like the unit tails at the same drain} 840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MRW l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l81 lab=rs}
C {lab_pin.sym} 1180 750 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1220 780 0 0 {name=l83 lab=rt}
C {lab_pin.sym} 1220 750 0 0 {name=l84 lab=vss}
T {switch copy, 4 x the unit's 5/0.13 um (ng=2); gate en: replica off with en = 0} 1240 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MRS l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l85 lab=dpr}
C {lab_pin.sym} 1580 750 0 0 {name=l86 lab=vcm}
C {lab_pin.sym} 1620 780 0 0 {name=l87 lab=rs}
C {lab_pin.sym} 1620 750 0 0 {name=l88 lab=vss}
T {signal device copy, 8 x 1.2/0.13 um, gate on vcm: rt follows vcm down by the unit's Vgs and switch drop; 8 halves for a replica spread of about 3 mV} 1640 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MCR l=0.13u w=14u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1980 750 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l91 lab=dpr}
C {lab_pin.sym} 2020 750 0 0 {name=l92 lab=vss}
T {cascode copy, 8 x the unit's 1.75/0.13 um, gate and drain at vdd like a dummy cascode: dpr sits at the unit's dp, so the signal copy works at the unit's Vds (0.13 V at slow_cold); the old diode copy at Vds = Vgs needed 39 mV less Vgs} 2040 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RV1 w=1e-6 l=144.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l93 lab=hv}
C {lab_pin.sym} 0 1030 0 0 {name=l94 lab=vref}
T {RV1/RV2 (1 um wide, 144.4 and 38 um: 37 and 9.8 kohm): vref = 0.209 hv, 0.225 V at 1.08 V; tail node 22 mV over its floor at every 1.08 V corner, poly low or high (scratch DC runs); the contacts (70 ohm a resistor) move the ratio by 0.1 mV between poly corners} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RV2 w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l95 lab=vref}
C {lab_pin.sym} 400 1030 0 0 {name=l96 lab=vss}
T {RV2: see RV1} 440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MAT l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 820 1030 0 0 {name=l99 lab=ta}
C {lab_pin.sym} 820 1000 0 0 {name=l100 lab=vdd}
T {OTA tail, 50 uA (1:1)} 840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MA1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l101 lab=ta}
C {lab_pin.sym} 1180 1000 0 0 {name=l102 lab=rt}
C {lab_pin.sym} 1220 1030 0 0 {name=l103 lab=a1}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 lab=vdd}
T {OTA input on rt, PMOS for a 0.22 V input; 8/0.5 um for an offset of about 2 mV} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MA2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l105 lab=ta}
C {lab_pin.sym} 1580 1000 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 1620 1030 0 0 {name=l107 lab=gk}
C {lab_pin.sym} 1620 1000 0 0 {name=l108 lab=vdd}
T {OTA input on vref; rt above vref raises gk, MSK pulls vcm and rt down} 1640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MA3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l109 lab=a1}
C {lab_pin.sym} 1980 1000 0 0 {name=l110 lab=a1}
C {lab_pin.sym} 2020 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l112 lab=vss}
T {OTA mirror diode, 4/1 um} 2040 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MA4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l113 lab=gk}
C {lab_pin.sym} 2380 1000 0 0 {name=l114 lab=a1}
C {lab_pin.sym} 2420 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l116 lab=vss}
T {OTA mirror out, as MA3} 2440 1040 0 0 0.15 0.15 {}
