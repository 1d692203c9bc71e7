v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vga_unit: one 50 uA unit of a VGA. Bit k of a VGA is 2^k instances of this cell (spice/vga.sp), never m, so each unit has its own mismatch.} -400 -900 0 0 0.25 0.25 {}
T {Its own tail t (a mirror of ibn), steering pair to s (mag = 1) or ds (mag = 0), signal pair (dp, dn) under the sign quad to outp/outn,} -400 -870 0 0 0.25 0.25 {}
T {and a dummy pair on the same gates whose drains (ddp, ddn) reach vdd through a quad of the same cascodes on qs/qx (V1): the pair sees the same drain} -400 -840 0 0 0.25 0.25 {}
T {impedance steered either way, so the filter's load does not follow the state. Every internal node is this unit's own (V2): only gates, rails and outp/outn leave it.} -400 -810 0 0 0.25 0.25 {}
T {sign = 0: qs high, dp to outp, dn to outn; sign = 1: qx high, crossed. en = 0 (from vga_ctrl): ibn at vss, qs = qx = 0, the unit off.} -400 -780 0 0 0.25 0.25 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -620 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -580 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=qs}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=qx}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=mag}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=magb}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=ibn}
C {iopin.sym} -400 -340 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail, 16/0.5 um in 8 fingers, the size of the ibn diode in vga_ctrl (50 uA in): the unit carries 48.7 uA at typ and 42.1 uA at slow_cold, since its drain sits at the tail node, not at the diode's Vds (an op of the power bench's state on the schematic; Design failures, "The unit's tail current is not the diode's"); Vdsat about 0.115 V at slow_cold (budget 0.12 V); L = 0.5 um for matching (V7)} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MW l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=s}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=mag}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=t}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {steering switch to the signal pair, 5/0.13 um in two 2.5 um fingers (the widest that row A holds): less drop at 50 uA with its gate at vdd, 13 mV more stack for the pair and tail at slow_cold than 3 um (ac bench; Design failures, "The stack at 1.08 V")} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MWD l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ds}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=magb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=t}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {steering switch to the dummy pair, the same as the signal one, so t sits alike either way} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l13 lab=dp}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=s}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
T {signal device, 1.2/0.13 um at 25 uA: gate load of the 63 units (signal + dummy) about 0.19 pF an input (budget 0.2 pF, R7)} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 420 280 0 0 {name=l19 lab=s}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=vss}
T {signal device, matched to MP} 440 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MDP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l21 lab=ddp}
C {lab_pin.sym} 780 250 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 820 280 0 0 {name=l23 lab=ds}
C {lab_pin.sym} 820 250 0 0 {name=l24 lab=vss}
T {dummy device: the same device and gate as MP, so the filter sees one gate load in every state (R9)} 840 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MDN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l25 lab=ddn}
C {lab_pin.sym} 1180 250 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 1220 280 0 0 {name=l27 lab=ds}
C {lab_pin.sym} 1220 250 0 0 {name=l28 lab=vss}
T {dummy device, matched to MN} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MCa l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=outp}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=qs}
C {lab_pin.sym} 20 530 0 0 {name=l31 lab=dp}
C {lab_pin.sym} 20 500 0 0 {name=l32 lab=vss}
T {sign quad cascode, 1.75/0.13 um: less Vgs than 1.5 um, 13.5 mV more stack at slow_cold for 0.3 dB of S21 at slow_hot_lowr (its drain is on the summing node); 2 um gave 11 mV more for 0.4 dB more, which the -6 dB row at slow_hot_lowr cannot spare (ac bench; Design failures, "The stack at 1.08 V")} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MCb l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 380 500 0 0 {name=l34 lab=qs}
C {lab_pin.sym} 420 530 0 0 {name=l35 lab=dn}
C {lab_pin.sym} 420 500 0 0 {name=l36 lab=vss}
T {sign quad, straight: dn to outn} 440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MCc l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=qx}
C {lab_pin.sym} 820 530 0 0 {name=l39 lab=dp}
C {lab_pin.sym} 820 500 0 0 {name=l40 lab=vss}
T {sign quad, crossed: dp to outn} 840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MCd l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1180 500 0 0 {name=l42 lab=qx}
C {lab_pin.sym} 1220 530 0 0 {name=l43 lab=dn}
C {lab_pin.sym} 1220 500 0 0 {name=l44 lab=vss}
T {sign quad, crossed: dn to outp} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MCDa l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l46 lab=qs}
C {lab_pin.sym} 20 780 0 0 {name=l47 lab=ddp}
C {lab_pin.sym} 20 750 0 0 {name=l48 lab=vss}
T {dummy cascode, a copy of MCa with its drain on vdd: ddp sees one on and one off cascode, as dp does (V1)} 40 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MCDb l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 750 0 0 {name=l50 lab=qs}
C {lab_pin.sym} 420 780 0 0 {name=l51 lab=ddn}
C {lab_pin.sym} 420 750 0 0 {name=l52 lab=vss}
T {dummy cascode, a copy of MCb} 440 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MCDc l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 780 750 0 0 {name=l54 lab=qx}
C {lab_pin.sym} 820 780 0 0 {name=l55 lab=ddp}
C {lab_pin.sym} 820 750 0 0 {name=l56 lab=vss}
T {dummy cascode, a copy of MCc} 840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MCDd l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l58 lab=qx}
C {lab_pin.sym} 1220 780 0 0 {name=l59 lab=ddn}
C {lab_pin.sym} 1220 750 0 0 {name=l60 lab=vss}
T {dummy cascode, a copy of MCd} 1240 790 0 0 0.15 0.15 {}
