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
T {and VCM from a replica of the VGA slice stack: signal device diode-connected at unit density, on a copy of the on-switch and a resistor tail drop,} -400 -870 0 0 0.25 0.25 {}
T {placed so that the unit tail node and the signal pair's Vds each clear their floor by at least 3 sigma of their mismatch spread at slow_cold (design review V7).} -400 -840 0 0 0.25 0.25 {}
T {en = 0: ibias node to vss, PMOS mirror gate to vdd, replica switch off and vcm pulled to vss. No self-biased loop: no start-up.} -400 -810 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2 l=4u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=pgv}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {2:1 leg, 100 uA into the low-density PMOS diode of the VCM feed: twice the current slews the feed gate twice as fast at wake-up} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP0v l=0.5u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=pgv}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=pgv}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {PMOS diode of the VCM feed, 256/0.5 um at 100 uA (128/0.5 um a 50 uA, weak inversion): the feed works down to about 0.09 V below vdd, where vcm sits at slow_cold} 2440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPpuv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=pgv}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {en = 0: VCM feed gate to vdd} 2840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP0 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdd}
T {PMOS diode, 64/0.5 um a 50 uA: L for the copy at the ibn pins (about one Vgs above vss)} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MPpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l38 lab=en}
C {lab_pin.sym} 420 280 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 420 250 0 0 {name=l40 lab=vdd}
T {en = 0: PMOS mirror gate to vdd} 440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MP1 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 820 280 0 0 {name=l43 lab=ibn_i}
C {lab_pin.sym} 820 250 0 0 {name=l44 lab=vdd}
T {50 uA out of ibn_i (1:1)} 840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MP2 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1220 280 0 0 {name=l47 lab=ibn_q}
C {lab_pin.sym} 1220 250 0 0 {name=l48 lab=vdd}
T {50 uA out of ibn_q (1:1)} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MP3 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 250 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 1620 280 0 0 {name=l51 lab=ibn_l}
C {lab_pin.sym} 1620 250 0 0 {name=l52 lab=vdd}
T {50 uA out of ibn_l (1:1)} 1640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MP4 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1980 250 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 2020 280 0 0 {name=l55 lab=ibn_d}
C {lab_pin.sym} 2020 250 0 0 {name=l56 lab=vdd}
T {50 uA out of ibn_d (1:1)} 2040 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MP5 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 250 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 2420 280 0 0 {name=l59 lab=ibn_s}
C {lab_pin.sym} 2420 250 0 0 {name=l60 lab=vdd}
T {50 uA out of ibn_s (1:1)} 2440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 250 0 0 {name=MPV l=0.5u w=1536u ng=192 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 220 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2780 250 0 0 {name=l62 lab=pgv}
C {lab_pin.sym} 2820 280 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 2820 250 0 0 {name=l64 lab=vdd}
T {replica feed, 12 x 50 uA (128/0.5 um each), 6:1 to MP0v: 600 uA lowers the VCM output impedance from 0.85-0.91 to 0.49-0.62 kohm (tau 5.0-6.4 ns with the 9-11 pF decoupling over the corners); about 505 uA at slow_cold, where the feed is near triode} 2840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MRS l=0.13u w=28.8u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} -20 500 0 0 {name=l66 lab=vcm}
C {lab_pin.sym} 20 530 0 0 {name=l67 lab=rs}
C {lab_pin.sym} 20 500 0 0 {name=l68 lab=vss}
T {replica signal device: 12 x 2 fingers of the VGA 1.2/0.13 um unit device, 25 uA a finger (unit density), diode-connected} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MRW l=0.13u w=36u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l69 lab=rs}
C {lab_pin.sym} 380 500 0 0 {name=l70 lab=en}
C {lab_pin.sym} 420 530 0 0 {name=l71 lab=rt}
C {lab_pin.sym} 420 500 0 0 {name=l72 lab=vss}
T {copy of the on steering switch (12 x 3/0.13 um, one a unit), gate en: replica off when en = 0} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RT w=4e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l73 lab=rt}
C {lab_pin.sym} 800 530 0 0 {name=l74 lab=rth}
T {tail drop, rppd part: 4 x 4 um (about 280 ohm, +170 ppm/K), in series with RH} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 500 0 0 {name=RH w=10.5e-6 l=0.96e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l79 lab=rth}
C {lab_pin.sym} 1600 530 0 0 {name=l80 lab=vss}
T {tail drop, rhigh part: 10.5 x 0.96 um (about 140 ohm, -2300 ppm/K). RT + RH drop 0.22-0.25 V over the corners. The mix cancels the drift of the tail margin between slow_cold and slow_hot (one tail drop of rppd alone gave 18 mV at slow_cold and 32 mV at slow_hot, and at slow_hot the pair Vds it took cost 0.47 dB of mean S21). The drop is placed for the tightest corner: at slow_cold the tail and the pair share about 48 mV above their floors (0.20 V, 0.10 V); this leaves the unit tail 19 mV (3.5 sigma of 5.5 mV) and the pair 28.5 mV (3.6 sigma of 7.8 mV; sigma over the units of 8 fixed-seed samples of the ac bench), and 19-21 mV of tail at slow_hot and fast_hot (3.2-3.6 sigma in scratch DC runs); the tail sits 2-33 mV below the drop (fast_hot to slow_cold), since the real signal device works at Vds 0.2-0.3 V, below the replica's Vds = Vgs.} 1640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MVpd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 1180 500 0 0 {name=l76 lab=en_b}
C {lab_pin.sym} 1220 530 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l78 lab=vss}
T {en = 0: vcm pulled to vss} 1240 540 0 0 0.15 0.15 {}
