v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {decsw: the decoder's header switch (vdd to vdd_dec, on with en, soft start) and power-good. Ports: en vdd_dec pgood vdd vss.} -200 -360 0 0 0.3 0.3 {}
T {Soft start: en high lets RD pull the header's gate down; CM (gate to rail) holds the rail's slope near I(RD) / CM once the header conducts, so the inrush is about C_rail x slope.} -200 -320 0 0 0.2 0.2 {}
T {Sized on a rail of 10..60 pF with 0.1..1 mA active current (scratch decks, every corner): en to pgood 14..35 ns, inrush peak at most 6.4 mA (60 pF, fast_hot), drop at most 18 mV (1 mA, slow_hot), off-current 0.15 uA at fast_hot.} -200 -295 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=vdd_dec}
C {opin.sym} -400 -20 0 0 {name=p3 lab=pgood}
C {iopin.sym} -400 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p5 lab=vss}
T {en low: gate to vdd in about 2 ns (fast off)} -60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=g}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {en high: a switch onto RD, 1u: it passes RD's at most 0.13 mA with tens of mV, so RD alone sets the ramp} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=gr}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {RD 9.4k: the gate's pull-down current sets the ramp; a resistor rather than a long NMOS, whose current fell by a third from slow_cold to slow_hot} 140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RD w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l9 lab=g}
C {lab_pin.sym} 200 230 0 0 {name=l10 lab=gr}
T {CM 0.49 pF gate to rail: slope about 1.1 V / 20 ns; larger CM with a smaller RD gave the same inrush for the same time} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CM model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=g}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=vdd_dec}
T {header 360u / 0.3u: 18 mV at 1 mA (slow_hot); L 0.3u leaks 8 times less a micron than 0.13u at fast_hot, longer L no less for the same drop (junctions)} 540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MH l=0.3u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=g}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vdd_dec}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {power-good, on vdd: a high-trip inverter (wide PMOS, long stacked NMOS: trip at vdd less the PMOS threshold, 0.59..0.83 vdd), then an inverter; its slow fall puts the rail at 0.86..0.99 vdd when pgood rises. No static current with vdd_dec at 0 or at vdd.} 740 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=vdd_dec}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=o1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN1A l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l21 lab=vdd_dec}
C {lab_pin.sym} 820 170 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN1B l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l25 lab=vdd_dec}
C {lab_pin.sym} 820 370 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 820 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l28 lab=vss}
T {pgood's output inverter, 1u / 0.5u: it drives two gate inputs in deciso, a few fF} 960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 1020 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l31 lab=pgood}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 1020 170 0 0 {name=l34 lab=pgood}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vss}
